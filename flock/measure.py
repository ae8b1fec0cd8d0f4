import math

import numpy as np

from flock import plan

PHASE_WINDOW_DEG = 5.625
GAIN_WINDOW_DB = 1.0
CHECK_ADVANCE_DEG = 90.0


class MeasurementError(ValueError):
    pass


# INPUT CHECKS

def _series(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.ndim != 1:
        raise MeasurementError("time and values must be one-dimensional")
    if len(t) != len(y):
        raise MeasurementError(f"{len(t)} times against {len(y)} values")
    if len(t) < 2:
        raise MeasurementError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasurementError("NaN or infinite sample")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase strictly")
    return t, y


def _window(t, start, stop):
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasurementError(f"empty window {start} to {stop}")
    # A window that ends on the last sample can miss it by a rounding step of the time axis.
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasurementError(f"window {start} to {stop} lies outside the data ({t[0]} to {t[-1]})")


def _clip(t, y, start, stop):
    """Samples inside [start, stop] with the two ends interpolated."""
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]])
    return times, values


def _wrap(degrees):
    return (np.asarray(degrees, dtype=float) + 180.0) % 360.0 - 180.0


# WAVEFORMS

def strobe_edges(t, v, threshold):
    """Times at which v rises through threshold, linearly interpolated."""
    t, v = _series(t, v)
    if not math.isfinite(threshold):
        raise MeasurementError("threshold is not finite")
    below = v < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    if not len(index):
        raise MeasurementError(f"no rising edge through {threshold}")
    share = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def window_average(t, y, start, stop):
    """Time average of y over [start, stop] by the trapezoid rule on the simulator's own grid."""
    t, y = _series(t, y)
    _window(t, start, stop)
    times, values = _clip(t, y, start, stop)
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (stop - start))


def phasor(t, y, f, start, cycles):
    """Complex amplitude of the fundamental at f, so that A cos(2 pi f t + theta) gives A exp(j theta).

    y is taken as piecewise linear between samples and each segment is integrated exactly against
    exp(-j 2 pi f t), so a coarse or uneven time step adds no error of its own.
    """
    t, y = _series(t, y)
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 1):
        raise MeasurementError(f"cycles must be a whole number of at least 1, not {cycles!r}")
    if not (math.isfinite(f) and f > 0):
        raise MeasurementError(f"frequency {f} is not positive")
    stop = start + cycles / f
    _window(t, start, stop)
    times, values = _clip(t, y, start, stop)

    omega = 2 * math.pi * f
    step = np.diff(times)
    x = 1j * omega * step
    decay = np.exp(-x)
    small = np.abs(x) < 1e-2
    safe = np.where(small, 1.0, x)
    constant = np.where(small, 0, (1 - decay) / safe)
    linear = np.where(small, 0, (1 - decay * (1 + x)) / safe ** 2)
    # Series of both integrals for short segments, where the closed forms cancel.
    series_constant = np.zeros_like(x)
    series_linear = np.zeros_like(x)
    term = np.ones_like(x)
    for n in range(8):
        series_constant += term / math.factorial(n + 1)
        series_linear += term * (n + 1) / math.factorial(n + 2)
        term = term * -x
    constant = np.where(small, series_constant, constant) * step
    linear = np.where(small, series_linear, linear) * step ** 2

    slope = np.diff(values) / step
    segments = np.exp(-1j * omega * times[:-1]) * (values[:-1] * constant + slope * linear)
    return complex(2 * np.sum(segments) / (stop - start))


def s11_db(v_port, i_port, z0=50.0):
    """Input reflection in dB from the port voltage and current phasors.

    i_port is the current flowing into the port, from the source into the element. An ngspice
    source whose positive node is the port reports the opposite sign, so pass -i(Vsource) then.
    """
    v = np.asarray(v_port, dtype=complex)
    i = np.asarray(i_port, dtype=complex)
    if v.shape != i.shape:
        raise MeasurementError("voltage and current phasors differ in shape")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))) or np.any(i == 0):
        raise MeasurementError("port phasors must be finite with a non-zero current")
    if not (math.isfinite(z0) and z0 > 0):
        raise MeasurementError(f"reference impedance {z0} is not positive")
    impedance = v / i
    reflection = np.abs((impedance - z0) / (impedance + z0))
    result = 20 * np.log10(reflection)
    return float(result) if result.ndim == 0 else result


def p1db_dbm(pin_dbm, gain_db, small_signal_points=3):
    """Input power at which the gain first falls 1 dB below the mean of the lowest-power points."""
    pin = np.asarray(pin_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if pin.ndim != 1 or pin.shape != gain.shape:
        raise MeasurementError("power and gain must be equal-length lists")
    if len(pin) <= small_signal_points:
        raise MeasurementError(f"need more than {small_signal_points} points")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(gain))):
        raise MeasurementError("NaN or infinite point")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("input power does not increase strictly")
    small_signal = float(np.mean(gain[:small_signal_points]))
    level = small_signal - 1.0
    for index in range(small_signal_points, len(pin)):
        if gain[index] <= level:
            share = (gain[index - 1] - level) / (gain[index - 1] - gain[index])
            return float(pin[index - 1] + share * (pin[index] - pin[index - 1]))
    raise MeasurementError("gain never falls by 1 dB over the sweep")


# CONSTELLATION

def evaluate(points, codes, roles, check_point, check_code):
    """Phase and gain errors of a constellation or band run, and its count of good states."""
    points = np.asarray(points, dtype=complex)
    roles = list(roles)
    codes = [int(code) for code in codes]
    if points.ndim != 1 or not (len(points) == len(codes) == len(roles)):
        raise MeasurementError("points, codes and roles must be equal-length lists")
    if set(roles) - {"phase", "gain"}:
        raise MeasurementError(f"unknown role among {sorted(set(roles))}")
    if "phase" not in roles or "gain" not in roles:
        raise MeasurementError("a run needs both 'phase' and 'gain' states")
    check_point = complex(check_point)
    if not (np.all(np.isfinite(points)) and math.isfinite(abs(check_point))):
        raise MeasurementError("NaN or infinite point")
    if np.any(points == 0) or check_point == 0:
        raise MeasurementError("a zero point has no phase")
    for code, role in zip(codes, roles):
        if role == "phase" and code & 7 != plan.FULL_AMPLITUDE:
            raise MeasurementError(f"code 0x{code:02X} is scored on phase but is not full amplitude")

    phase_index = [n for n, role in enumerate(roles) if role == "phase"]
    gain_index = [n for n, role in enumerate(roles) if role == "gain"]
    errors = [0.0] * len(points)

    # PHASE
    raw = _wrap([math.degrees(np.angle(points[n])) - plan.target_phase_deg(codes[n]) for n in phase_index])
    common_phase = math.degrees(np.angle(np.sum(np.exp(1j * np.radians(raw)))))
    phase_errors = _wrap(raw - common_phase)
    for n, error in zip(phase_index, phase_errors):
        errors[n] = float(error)

    # GAIN
    raw_gain = np.array([20 * math.log10(abs(points[n]) / plan.ideal_amplitude(codes[n])) for n in gain_index])
    common_gain = float(np.mean(raw_gain))
    gain_errors = raw_gain - common_gain
    for n, error in zip(gain_index, gain_errors):
        errors[n] = float(error)

    # PHASE CHECK
    advance = float(_wrap(math.degrees(np.angle(check_point)) - plan.reference_phase_deg(check_code)
                          - common_phase))
    check_ok = abs(advance - CHECK_ADVANCE_DEG) <= PHASE_WINDOW_DEG

    states_ok = (int(np.sum(np.abs(phase_errors) <= PHASE_WINDOW_DEG))
                 + int(np.sum(np.abs(gain_errors) <= GAIN_WINDOW_DB)) + int(check_ok))
    return {
        "phase_rms_deg": float(np.sqrt(np.mean(phase_errors ** 2))),
        "gain_rms_db": float(np.sqrt(np.mean(gain_errors ** 2))),
        "states_ok": states_ok,
        "errors": errors,
        "common_phase_deg": common_phase,
        "common_gain_db": common_gain,
        "check_advance_deg": advance,
        "check_ok": check_ok,
    }


# IMAGE

def fit_image(theta_deg, points):
    """Least-squares fit of points = a exp(j theta) + b exp(-j theta) + c over the RF phases theta.

    Returns the wanted term a, the image b, the output offset c and the image ratio |b/a| in dB.
    """
    theta = np.radians(np.asarray(theta_deg, dtype=float))
    points = np.asarray(points, dtype=complex)
    if theta.ndim != 1 or theta.shape != points.shape:
        raise MeasurementError("phases and points must be equal-length lists")
    if len(theta) < 4:
        raise MeasurementError(f"need at least four RF phases, not {len(theta)}")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(points))):
        raise MeasurementError("NaN or infinite point")
    basis = np.column_stack([np.exp(1j * theta), np.exp(-1j * theta), np.ones_like(theta, dtype=complex)])
    # Three unknowns need three independent columns, which repeated or half-turn phases do not give.
    if np.linalg.matrix_rank(basis) < 3:
        raise MeasurementError("the RF phases do not separate wanted, image and offset")
    (wanted, image, offset), *_ = np.linalg.lstsq(basis, points, rcond=None)
    if wanted == 0:
        raise MeasurementError("no wanted term")
    ratio = abs(image / wanted)
    return {
        "wanted": complex(wanted),
        "image": complex(image),
        "offset": complex(offset),
        "image_db": float(20 * math.log10(ratio)) if ratio > 0 else -math.inf,
    }
