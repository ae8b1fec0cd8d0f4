from concurrent.futures import ThreadPoolExecutor
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from flock import plan

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "element_states.sv", ROOT / "model" / "element.sv", ROOT / "rtl" / "ctrl.sv"]
INSTANCE = "element_states.dut"
CODES = 256

GROUPS = {"HALF": 1.0, "TWO": 2.0, "FOUR": 4.0, "EIGHT": 8.0}
FIXED_UNITS = float(plan.UNIT_FIXED)
PAIRS = ("i", "q")
PATHS = ("I", "Q")
FRONT_END = ("GAIN", "C2_RE", "C2_IM", "C4_RE", "C4_IM")

REFERENCE_CODE = 0x07
ELEMENTS = 4
BEAM_DEG = 30.0
NULL_DEG = -15.0
BEAM_WINDOW_DB = 3.0
CZ_RATIOS = (0.2, 0.3, 0.45)

LOAD_OHM = 50.0
CUBIC_LEVEL = 1e-4  # |c2| A^2 at the two-tone level
TONE_BINS = (5, 6)
SAMPLES = 64

_STATE = re.compile(r"^state (\d+)((?: \S+){4})$")
_FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+")


class ModelError(RuntimeError):
    pass


def _name(pair, path, group):
    return f"{pair.upper()}{path}_{group}"


# NOMINAL PARAMETERS

def nominal(cz_ratio=0.0):
    """The design's unit counts, with C_Z = cz_ratio times the 16-unit full bank on both slice pairs."""
    parameters = {}
    for pair in PAIRS:
        for path in PATHS:
            for group, units in GROUPS.items():
                parameters[_name(pair, path, group)] = units
            parameters[_name(pair, path, "FIXED")] = FIXED_UNITS
    parameters["CZ_I"] = parameters["CZ_Q"] = cz_ratio * plan.UNIT_FULL
    return parameters


# STATES THROUGH ICARUS

def states(parameters, folder):
    """Wanted and image terms W and B of all 256 codes (complex arrays indexed by code), from the model
    in element.sv loaded through ctrl, with parameters (names as in element.sv) set by defparam."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for name, value in sorted(parameters.items()):
        if not re.fullmatch(r"[A-Z][A-Z0-9_]*", name):
            raise ModelError(f"parameter name {name!r} is not a model parameter")
        value = float(value)
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value}")
        lines.append(f"    defparam {INSTANCE}.{name} = {value!r};\n")
    fitted = folder / "fitted.sv"
    fitted.write_text("module fitted;\n" + "".join(lines) + "endmodule\n")

    compiled = subprocess.run(["iverilog", "-g2012", "-o", "states.vvp", *map(str, SOURCES), fitted.name],
                              cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed in {folder} (exit {compiled.returncode}); see compile.log")
    ran = subprocess.run(["vvp", "-n", "states.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "states.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise ModelError(f"vvp failed in {folder} (exit {ran.returncode}); see states.log")
    return parse_states(ran.stdout, folder / "states.log")


def parse_states(text, source="states"):
    """W and B from the printed lines; every code exactly once, finite, and nothing else but $finish."""
    wanted = np.full(CODES, np.nan, dtype=complex)
    image = np.full(CODES, np.nan, dtype=complex)
    seen = set()
    for number, line in enumerate(text.split("\n"), start=1):
        line = line.strip()
        if not line or _FINISH.match(line):
            continue
        found = _STATE.match(line)
        if not found:
            raise ModelError(f"{source}: line {number} is not a state line: {line!r}")
        code = int(found.group(1))
        try:
            w_re, w_im, b_re, b_im = (float(word) for word in found.group(2).split())
        except ValueError:
            raise ModelError(f"{source}: line {number} is not numeric: {line!r}") from None
        if code >= CODES or code in seen:
            raise ModelError(f"{source}: line {number} repeats or overruns code {code}")
        if not all(math.isfinite(value) for value in (w_re, w_im, b_re, b_im)):
            raise ModelError(f"{source}: line {number} holds a NaN or infinite value")
        seen.add(code)
        wanted[code] = complex(w_re, w_im)
        image[code] = complex(b_re, b_im)
    if len(seen) != CODES:
        raise ModelError(f"{source}: {CODES - len(seen)} of {CODES} codes are missing")
    return wanted, image


# VECTOR MODULATOR FIT
# The drawn core couples the groups' top plates to one another and to z, so its held values do not
# follow the bare charge-sharing sequence. The fit therefore matches the model's cycle-average
# response to each input pair at the codes of the core run, by damped Gauss-Newton through Icarus.

FEED_GROUPS = ("FEED_TWO", "FEED_FOUR", "FEED_EIGHT")
FIT_START_RATIO = 0.45
FIT_ITERATIONS = 40
FIT_TOLERANCE = 1e-10
FIT_STEP = 1e-4
FIT_WORKERS = 4


def free_names(pair):
    """Fitted parameters of one slice pair. The fixed capacitors of both paths stay at 12 units, which
    sets the unit, since both are drawn alike and a free one trades against the bank it shares with."""
    names = [_name(pair, path, group) for path in PATHS for group in (*GROUPS, *FEED_GROUPS)]
    return names + [f"CZ_{pair.upper()}"]


def responses(parameters, folder):
    """Cycle-average response of each slice pair to x = bb0 - bb180 and y = bb270 - bb90 at every code,
    as rows (x to I, y to I, x to Q, y to Q) indexed by code."""
    wanted, image = states(parameters, folder)
    along_x = wanted + image
    along_y = 1j * (wanted - image)
    return np.stack([along_x.real, along_y.real, along_x.imag, along_y.imag], axis=1)


def fit_core(measured, folder):
    """Parameters of both slice pairs (names as in element.sv) from the core run's responses
    {code: (x to I, y to I, x to Q, y to Q)}, and the rms misfit of those responses."""
    if not measured:
        raise ModelError("no responses from the core run")
    codes = sorted(measured)
    target = np.array([measured[code] for code in codes], dtype=float)
    if target.shape != (len(codes), 4) or not np.all(np.isfinite(target)):
        raise ModelError("every response of the core run must be four finite numbers")
    free = free_names("i") + free_names("q")
    if target.size < len(free):
        raise ModelError(f"{len(codes)} codes cannot fix {len(free)} parameters")
    folder = Path(folder)
    parameters = nominal(FIT_START_RATIO)
    for pair in PAIRS:
        for path in PATHS:
            for group in FEED_GROUPS:
                parameters[_name(pair, path, group)] = 0.0

    def misfit(values, tag):
        return (target - responses(values, folder / tag)[codes]).ravel()

    residual = misfit(parameters, "base")
    cost = float(residual @ residual)
    damping = 1e-3
    for iteration in range(FIT_ITERATIONS):
        steps = [FIT_STEP * max(1.0, abs(parameters[name])) for name in free]

        def column(index):
            moved = dict(parameters)
            moved[free[index]] += steps[index]
            return (residual - misfit(moved, f"step{index}")) / steps[index]

        with ThreadPoolExecutor(max_workers=FIT_WORKERS) as pool:
            jacobian = np.stack(list(pool.map(column, range(len(free)))), axis=1)
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual

        improved = False
        for _ in range(12):
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal)) + 1e-18 * np.eye(len(free)),
                                     gradient)
            trial = dict(parameters)
            for name, delta in zip(free, change):
                trial[name] += float(delta)
            trial_residual = misfit(trial, "trial")
            trial_cost = float(trial_residual @ trial_residual)
            if trial_cost < cost:
                improved = True
                break
            damping *= 4
        if not improved:
            break
        relative = (cost - trial_cost) / max(cost, 1e-300)
        parameters, residual, cost = trial, trial_residual, trial_cost
        damping = max(damping / 4, 1e-9)
        if relative < FIT_TOLERANCE:
            break
    return parameters, math.sqrt(cost / residual.size)


def fit_front_end(amplitudes, phasors):
    """GAIN, C2 and C4 (as C2_RE, C2_IM, C4_RE, C4_IM) of G(A) = GAIN (1 + c2 A^2 + c4 A^4) from the
    baseband phasor at each RF amplitude (V peak) of a power sweep. The common phase is dropped."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    phasors = np.asarray(phasors, dtype=complex)
    if amplitudes.ndim != 1 or amplitudes.shape != phasors.shape:
        raise ModelError("amplitudes and phasors must be equal-length lists")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(phasors))):
        raise ModelError("NaN or infinite point in the power sweep")
    if np.any(amplitudes <= 0) or len(np.unique(amplitudes)) < 3:
        raise ModelError("the power sweep needs at least three distinct positive amplitudes")
    power = amplitudes ** 2
    design = np.stack([np.ones_like(power), power, power ** 2], axis=1).astype(complex)
    (p0, p2, p4), _, _, _ = np.linalg.lstsq(design, phasors / amplitudes, rcond=None)
    if p0 == 0:
        raise ModelError("the small-signal gain fits to zero")
    c2, c4 = p2 / p0, p4 / p0
    return {"GAIN": float(abs(p0)), "C2_RE": float(c2.real), "C2_IM": float(c2.imag),
            "C4_RE": float(c4.real), "C4_IM": float(c4.imag)}


def iip3_dbm(parameters):
    """Input third-order intercept in dBm per tone, from two equal tones through G(|e|) e.

    The level is set so that |c2| A^2 = 1e-4 per tone, where the cubic term rules and the fifth-order
    term of c4 is negligible unless |c4| approaches 1e4 |c2|^2.
    """
    missing = [name for name in FRONT_END if name not in parameters]
    if missing:
        raise ModelError(f"front-end parameters {', '.join(missing)} are missing")
    gain = float(parameters["GAIN"])
    c2 = complex(parameters["C2_RE"], parameters["C2_IM"])
    c4 = complex(parameters["C4_RE"], parameters["C4_IM"])
    if not (math.isfinite(gain) and gain > 0 and np.isfinite(c2) and np.isfinite(c4)):
        raise ModelError("front-end parameters must be finite with a positive gain")
    if c2 == 0:
        raise ModelError("no third-order term, so there is no intercept")

    amplitude = math.sqrt(CUBIC_LEVEL / abs(c2))
    phase = 2 * math.pi * np.arange(SAMPLES) / SAMPLES
    envelope = amplitude * (np.exp(1j * TONE_BINS[0] * phase) + np.exp(1j * TONE_BINS[1] * phase))
    square = np.abs(envelope) ** 2
    output = gain * (1 + c2 * square + c4 * square ** 2) * envelope
    spectrum = np.abs(np.fft.fft(output)) / SAMPLES

    lower, upper = TONE_BINS
    fundamental = min(spectrum[lower], spectrum[upper])
    product = max(spectrum[2 * lower - upper], spectrum[2 * upper - lower])
    tone_dbm = 10 * math.log10(amplitude ** 2 / (2 * LOAD_OHM) * 1e3)
    return tone_dbm + 10 * math.log10(fundamental / product)


# BEAM SEARCH

def steering(angle_deg, sign=1):
    """exp(j n pi sin(angle)) of elements 0 to 3 at half-wavelength spacing; sign -1 for the image."""
    return np.exp(sign * 1j * np.arange(ELEMENTS) * math.pi * math.sin(math.radians(angle_deg)))


def nominal_constellations(folder):
    """W of the nominal model at C_Z/C of 0.2, 0.3 and 0.45."""
    folder = Path(folder)
    return [states(nominal(ratio), folder / f"nominal_cz{ratio:g}")[0] for ratio in CZ_RATIOS]


def beam_search(constellations, candidates=None):
    """Codes of elements 0 to 3 (element 0 at 0x07) and the beam-to-null ratio in dB on each
    constellation, for the set of largest smallest ratio among those whose beam lies within 3 dB of
    four in-phase 0x07 elements on every constellation. Ties go to the lowest codes, element 1 first.

    constellations are W arrays indexed by code; candidates limits the codes of elements 1 to 3.
    """
    constellations = [np.asarray(wanted, dtype=complex) for wanted in constellations]
    if not constellations or any(wanted.shape != (CODES,) for wanted in constellations):
        raise ModelError(f"every constellation must hold {CODES} codes")
    codes = np.array(sorted(set(range(CODES) if candidates is None else map(int, candidates))))
    if not len(codes) or codes[0] < 0 or codes[-1] >= CODES:
        raise ModelError("candidate codes must be 8-bit codes")
    beam, null = steering(BEAM_DEG), steering(NULL_DEG)
    window = 10 ** (BEAM_WINDOW_DB / 20)

    # Terms of each element on each constellation
    terms = []
    for wanted in constellations:
        if not np.all(np.isfinite(wanted[codes])) or not np.isfinite(wanted[REFERENCE_CODE]):
            raise ModelError("a constellation holds a NaN or infinite value")
        reference = ELEMENTS * abs(wanted[REFERENCE_CODE])
        if reference == 0:
            raise ModelError("the reference code has no output")
        terms.append((wanted[REFERENCE_CODE] * beam[0], wanted[REFERENCE_CODE] * null[0],
                      wanted[codes], reference))

    best_score, best = -math.inf, None
    for first in range(len(codes)):
        score = np.full((len(codes), len(codes)), math.inf)
        valid = np.ones((len(codes), len(codes)), dtype=bool)
        for beam_zero, null_zero, values, reference in terms:
            at_beam = abs(beam_zero + values[first] * beam[1] + (values * beam[2])[:, None]
                          + (values * beam[3])[None, :])
            at_null = abs(null_zero + values[first] * null[1] + (values * null[2])[:, None]
                          + (values * null[3])[None, :])
            valid &= (at_beam >= reference / window) & (at_beam <= reference * window)
            with np.errstate(divide="ignore"):
                score = np.minimum(score, at_beam / at_null)
        score = np.where(valid, score, -math.inf)
        index = int(np.argmax(score))
        if score.flat[index] > best_score:
            best_score = score.flat[index]
            best = (first, *np.unravel_index(index, score.shape))
    if best is None:
        raise ModelError("no code set has its beam within 3 dB of four 0x07 elements")

    chosen = (REFERENCE_CODE, *(int(codes[index]) for index in best))
    return chosen, [beam_null_db(wanted, np.zeros(CODES), chosen) for wanted in constellations]


# ARRAY WITH THE IMAGE

def _sums(wanted, image, codes, angle_deg):
    wanted = np.asarray(wanted, dtype=complex)
    image = np.asarray(image, dtype=complex)
    codes = [int(code) for code in codes]
    if len(codes) != ELEMENTS:
        raise ModelError(f"{len(codes)} codes for {ELEMENTS} elements")
    return (abs(np.dot(wanted[codes], steering(angle_deg))),
            abs(np.dot(image[codes], steering(angle_deg, sign=-1))))


def beam_null_db(wanted, image, codes):
    """Beam at 30 degrees over null at -15 degrees in dB, at the worst arrival phase of the image.
    An image as large as the beam gives minus infinity."""
    beam_wanted, beam_image = _sums(wanted, image, codes, BEAM_DEG)
    null_wanted, null_image = _sums(wanted, image, codes, NULL_DEG)
    if beam_wanted <= beam_image:
        return -math.inf
    if null_wanted + null_image == 0:
        return math.inf
    return 20 * math.log10((beam_wanted - beam_image) / (null_wanted + null_image))


def pattern(wanted, image, codes, angles_deg):
    """Lower and upper bound of the array output over the arrival phase, in dB against four 0x07
    elements, at each angle."""
    reference = ELEMENTS * abs(complex(np.asarray(wanted)[REFERENCE_CODE]))
    lower, upper = [], []
    for angle in angles_deg:
        sum_wanted, sum_image = _sums(wanted, image, codes, angle)
        lower.append(abs(sum_wanted - sum_image) / reference)
        upper.append((sum_wanted + sum_image) / reference)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.array(lower)), 20 * np.log10(np.array(upper))
