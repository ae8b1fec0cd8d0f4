import cmath
import math

UNIT_FIXED = 12
UNIT_FULL = 16
AMPLITUDE_SCALE = 7 / 4
PHASE_STEP_DEG = 11.25
FULL_AMPLITUDE = 7


def split(code):
    """Quadrant q, step k and amplitude a of an 8-bit code."""
    if not isinstance(code, int) or not 0 <= code <= 0xFF:
        raise ValueError(f"code {code!r} is not an 8-bit integer")
    phase, amplitude = code >> 3, code & 7
    return phase >> 3, phase & 7, amplitude


def banks(code):
    """Sine and cosine bank settings (ka, kb) of a code."""
    _, step, amplitude = split(code)
    sine = ((2 * step + 1) * (amplitude + 1)) >> 4
    return sine, amplitude - sine


def decode(code):
    """Control bits (wa, wb, sa, sb) of a code."""
    quadrant, _, _ = split(code)
    sine, cosine = banks(code)
    if quadrant % 2:
        wa, wb = sine, cosine
    else:
        wa, wb = cosine, sine
    return wa, wb, int(quadrant in (0, 3)), int(quadrant in (0, 1))


def fraction(setting):
    """Charge-sharing gain of a bank at setting k against the fixed three-quarter capacitor."""
    if not 0 <= setting <= 7:
        raise ValueError(f"bank setting {setting} is outside 0 to 7")
    bank = (2 * setting + 1) / UNIT_FULL
    return bank / (bank + UNIT_FIXED / UNIT_FULL)


def transfer(setting):
    """Bank transfer scaled by 7/4, so that the full-amplitude states lie near the unit circle."""
    return AMPLITUDE_SCALE * fraction(setting)


def ideal_amplitude(code):
    sine, cosine = banks(code)
    return AMPLITUDE_SCALE * math.hypot(fraction(sine), fraction(cosine))


def ideal_output(code):
    """Complex I + jQ of a code: (F(kb) + j F(ka)) turned by q times 90 degrees."""
    quadrant, _, _ = split(code)
    sine, cosine = banks(code)
    return complex(transfer(cosine), transfer(sine)) * 1j ** quadrant


def target_phase_deg(code):
    """Uniform phase target of a full-amplitude code, (k + 1/2) x 11.25 + 90 q degrees."""
    quadrant, step, amplitude = split(code)
    if amplitude != FULL_AMPLITUDE:
        raise ValueError(f"code 0x{code:02X} is not a full-amplitude code")
    return (step + 0.5) * PHASE_STEP_DEG + 90 * quadrant


def reference_phase_deg(code):
    """Target phase of a full-amplitude code, otherwise the phase of its ideal output."""
    if code & 7 == FULL_AMPLITUDE:
        return target_phase_deg(code)
    return math.degrees(cmath.phase(ideal_output(code)))


def code_of(phase, amplitude):
    return (phase << 3) | amplitude


# STATE LISTS

def characterisation_list():
    """The 64 states of test mode 1: 32 full-amplitude codes, then eight amplitude steps in each quadrant."""
    full = [code_of(phase, FULL_AMPLITUDE) for phase in range(32)]
    steps = [code_of(8 * quadrant + 4, amplitude) for quadrant in range(4) for amplitude in range(8)]
    return full + steps


def characterisation_roles():
    return ["phase"] * 32 + ["gain"] * 32


def band_list():
    """Codes of the band run: eight full-amplitude phases, then the eight amplitude steps at phase 4."""
    return [code_of(4 * index, FULL_AMPLITUDE) for index in range(8)] + [code_of(4, a) for a in range(8)]


def band_roles():
    return ["phase"] * 8 + ["gain"] * 8
