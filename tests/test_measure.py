import cmath
import math

import numpy as np
import pytest

from flock import measure, plan
from flock.measure import MeasurementError


# STROBE EDGES

def trapezoid_wave():
    """Rises at 1.0 to 1.2, falls at 3.0 to 3.2 and rises at 5.0 to 5.2, from 0 to 1.8."""
    t = np.array([0, 1.0, 1.2, 3.0, 3.2, 5.0, 5.2, 7.0])
    v = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    return t, v


def test_edges_are_the_rising_ones():
    t, v = trapezoid_wave()
    assert measure.strobe_edges(t, v, 0.9) == pytest.approx([1.1, 5.1], abs=1e-12)


def test_edges_follow_the_threshold():
    t, v = trapezoid_wave()
    assert measure.strobe_edges(t, v, 0.45) == pytest.approx([1.05, 5.05], abs=1e-12)
    assert measure.strobe_edges(t, v, 1.35) == pytest.approx([1.15, 5.15], abs=1e-12)


def test_no_rising_edge_fails():
    t, v = trapezoid_wave()
    with pytest.raises(MeasurementError):
        measure.strobe_edges(t[2:5], v[2:5], 0.9)
    with pytest.raises(MeasurementError):
        measure.strobe_edges(t, np.full(len(t), 0.2), 0.9)


@pytest.mark.parametrize("garble", ["reversed time", "repeated time", "nan", "short values", "empty"])
def test_garbled_waveform_fails(garble):
    t, v = trapezoid_wave()
    t, v = t.copy(), v.copy()
    if garble == "reversed time":
        t[3], t[4] = t[4], t[3]
    elif garble == "repeated time":
        t[4] = t[3]
    elif garble == "nan":
        v[2] = math.nan
    elif garble == "short values":
        v = v[:-1]
    else:
        t, v = t[:0], v[:0]
    with pytest.raises(MeasurementError):
        measure.strobe_edges(t, v, 0.9)


# WINDOW AVERAGE

def test_average_of_a_ramp_on_an_uneven_grid():
    t = np.array([0, 0.1, 0.5, 2.0, 3.0])
    assert measure.window_average(t, 2 * t, 0.2, 2.5) == pytest.approx(2.7, abs=1e-12)


def test_average_of_a_pulse_weights_time_not_samples():
    t = np.array([0, 1, 1.001, 1.002, 1.003, 2, 2.001, 4])
    y = np.array([0, 0, 1, 1, 1, 1, 0, 0])
    assert measure.window_average(t, y, 0, 4) == pytest.approx(0.25, abs=1e-12)


@pytest.mark.parametrize("start, stop", [(2.0, 1.0), (1.0, 1.0), (-0.1, 1.0), (1.0, 3.01)])
def test_bad_window_fails(start, stop):
    t = np.linspace(0, 3, 31)
    with pytest.raises(MeasurementError):
        measure.window_average(t, t, start, stop)


# PHASOR

def uneven_grid(stop, count, seed=1):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate([[0], np.cumsum(steps) * stop / np.sum(steps)])


def test_phasor_of_a_known_tone():
    f = 600e6
    t = uneven_grid(12 / f, 4000)
    y = 0.5 + 0.3 * np.cos(2 * math.pi * f * t + math.radians(40)) + 0.1 * np.cos(4 * math.pi * f * t)
    found = measure.phasor(t, y, f, 2 / f, 8)
    assert abs(found) == pytest.approx(0.3, rel=1e-4)
    assert math.degrees(cmath.phase(found)) == pytest.approx(40, abs=0.02)


def test_phasor_of_a_sine_lags_by_90_degrees():
    f = 400e6
    t = np.linspace(0, 6 / f, 3001)
    found = measure.phasor(t, 0.02 * np.sin(2 * math.pi * f * t), f, 1 / f, 4)
    assert found == pytest.approx(-0.02j, abs=1e-6)


def test_phasor_counts_time_from_zero():
    f = 1e9
    t = np.linspace(0, 5e-9, 5001)
    y = np.cos(2 * math.pi * f * (t - 0.25e-9))
    assert measure.phasor(t, y, f, 1.3e-9, 3) == pytest.approx(-1j, abs=1e-5)


@pytest.mark.parametrize("cycles", [0, 2.5, -1])
def test_phasor_needs_whole_cycles(cycles):
    t = np.linspace(0, 10, 1001)
    with pytest.raises(MeasurementError):
        measure.phasor(t, np.cos(t), 1.0, 0, cycles)


def test_phasor_window_beyond_data_fails():
    t = np.linspace(0, 10, 1001)
    with pytest.raises(MeasurementError):
        measure.phasor(t, np.cos(2 * math.pi * t), 1.0, 7.5, 3)


# S11

def test_s11_of_known_loads():
    assert measure.s11_db(1.0, 0.01) == pytest.approx(20 * math.log10(1 / 3), abs=1e-9)
    assert measure.s11_db(1.0, 0.04) == pytest.approx(20 * math.log10(1 / 3), abs=1e-9)
    assert measure.s11_db(1.0, 1 / complex(50, 50)) == pytest.approx(20 * math.log10(1 / math.sqrt(5)), abs=1e-9)


def test_s11_current_sign_matters():
    assert measure.s11_db(1.0, -0.01) == pytest.approx(-20 * math.log10(1 / 3), abs=1e-9)


def test_s11_reference_impedance():
    assert measure.s11_db(1.0, 0.01, z0=75) == pytest.approx(20 * math.log10(25 / 175), abs=1e-9)
    assert measure.s11_db(1.0, 0.01, z0=25) == pytest.approx(20 * math.log10(75 / 125), abs=1e-9)


@pytest.mark.parametrize("current", [0, math.nan])
def test_s11_bad_current_fails(current):
    with pytest.raises(MeasurementError):
        measure.s11_db(1.0, current)


# P1DB

def compression_sweep(slope=0.25, knee=-20.0):
    pin = np.arange(-40.0, 2.0, 2.0)
    gain = 10 - slope * np.clip(pin - knee, 0, None)
    return pin, gain


def test_p1db_of_a_known_knee():
    pin, gain = compression_sweep()
    assert measure.p1db_dbm(pin, gain) == pytest.approx(-16.0, abs=1e-9)
    pin, gain = compression_sweep(slope=0.5)
    assert measure.p1db_dbm(pin, gain) == pytest.approx(-18.0, abs=1e-9)


def test_p1db_interpolates_between_points():
    pin, gain = compression_sweep(slope=0.3)
    assert measure.p1db_dbm(pin, gain) == pytest.approx(-20 + 1 / 0.3, abs=1e-9)


def test_p1db_takes_the_first_crossing():
    pin, gain = compression_sweep()
    dipped = gain.copy()
    dipped[pin == -30] = 8.5
    assert measure.p1db_dbm(pin, dipped) == pytest.approx(-32 + 2 / 1.5, abs=1e-9)
    expanded = gain.copy()
    expanded[(pin > -30) & (pin < -18)] += 0.8
    assert measure.p1db_dbm(pin, expanded) == pytest.approx(-16.0, abs=1e-9)


def test_p1db_without_compression_fails():
    pin, gain = compression_sweep(slope=0.02)
    with pytest.raises(MeasurementError):
        measure.p1db_dbm(pin, gain)


@pytest.mark.parametrize("garble", ["decreasing", "repeated", "nan", "short"])
def test_p1db_garbled_sweep_fails(garble):
    pin, gain = compression_sweep()
    if garble == "decreasing":
        pin, gain = pin[::-1], gain[::-1]
    elif garble == "repeated":
        pin[5] = pin[4]
    elif garble == "nan":
        gain[7] = math.nan
    else:
        gain = gain[:-1]
    with pytest.raises(MeasurementError):
        measure.p1db_dbm(pin, gain)


# CONSTELLATION

CODES = plan.characterisation_list()
ROLES = plan.characterisation_roles()
COMMON = 0.02 * cmath.exp(1j * math.radians(37))


def uniform_point(code):
    """A point exactly on its phase target with its ideal amplitude."""
    if code & 7 == 7:
        return plan.ideal_amplitude(code) * cmath.exp(1j * math.radians(plan.target_phase_deg(code)))
    return plan.ideal_output(code)


def run(points, check=None, codes=CODES, roles=ROLES):
    if check is None:
        check = COMMON * 1j * uniform_point(0x07)
    return measure.evaluate([COMMON * p for p in points], codes, roles, check, 0x07)


def test_perfect_constellation():
    result = run([uniform_point(c) for c in CODES])
    assert result["phase_rms_deg"] == pytest.approx(0, abs=1e-9)
    assert result["gain_rms_db"] == pytest.approx(0, abs=1e-9)
    assert result["states_ok"] == 65
    assert result["common_phase_deg"] == pytest.approx(37, abs=1e-9)
    assert result["check_advance_deg"] == pytest.approx(90, abs=1e-9)


def test_planned_approximation_leaves_three_degrees():
    result = run([plan.ideal_output(c) for c in CODES], check=COMMON * 1j * plan.ideal_output(0x07))
    assert result["phase_rms_deg"] == pytest.approx(3.006, abs=0.001)
    assert result["gain_rms_db"] == pytest.approx(0, abs=1e-9)
    assert result["states_ok"] == 65


def test_conjugated_constellation_fails_the_phase_check():
    points = [(COMMON * uniform_point(c)).conjugate() / COMMON for c in CODES]
    check = (COMMON * 1j * uniform_point(0x07)).conjugate()
    result = measure.evaluate([COMMON * p for p in points], CODES, ROLES, check, 0x07)
    assert not result["check_ok"]
    assert result["phase_rms_deg"] > 40
    assert result["states_ok"] < 40


def test_check_advance_window():
    points = [uniform_point(c) for c in CODES]
    for advance, ok in ((95.0, True), (85.0, True), (96.0, False), (84.0, False), (-90.0, False), (0.0, False)):
        check = COMMON * cmath.exp(1j * math.radians(advance)) * uniform_point(0x07)
        result = run(points, check=check)
        assert result["check_ok"] is ok, advance
        assert result["states_ok"] == 64 + ok


def test_twice_the_amplitude_everywhere_is_common_gain():
    result = run([2 * uniform_point(c) for c in CODES], check=2 * COMMON * 1j * uniform_point(0x07))
    assert result["gain_rms_db"] == pytest.approx(0, abs=1e-9)
    assert result["common_gain_db"] == pytest.approx(20 * math.log10(0.04), abs=1e-9)
    assert result["states_ok"] == 65


def test_twice_the_amplitude_on_one_step():
    points = [uniform_point(c) for c in CODES]
    doubled = 40
    points[doubled] *= 2
    result = run(points)
    step = 20 * math.log10(2)
    assert result["errors"][doubled] == pytest.approx(step * 31 / 32, abs=1e-9)
    assert result["gain_rms_db"] == pytest.approx(math.sqrt((step * 31 / 32) ** 2 + 31 * (step / 32) ** 2) / math.sqrt(32),
                                                  abs=1e-9)
    assert result["states_ok"] == 64


def test_errors_of_both_signs_are_caught():
    points = [uniform_point(c) for c in CODES]
    points[3] *= cmath.exp(1j * math.radians(7))
    points[20] *= cmath.exp(-1j * math.radians(7))
    result = run(points)
    assert result["errors"][3] == pytest.approx(7, abs=1e-9)
    assert result["errors"][20] == pytest.approx(-7, abs=1e-9)
    assert result["phase_rms_deg"] == pytest.approx(math.sqrt(98 / 32), abs=1e-9)
    assert result["states_ok"] == 63


def test_gain_errors_of_both_signs_are_caught():
    points = [uniform_point(c) for c in CODES]
    points[33] *= 10 ** (1.2 / 20)
    points[50] *= 10 ** (-1.2 / 20)
    result = run(points)
    assert result["errors"][33] == pytest.approx(1.2, abs=1e-9)
    assert result["errors"][50] == pytest.approx(-1.2, abs=1e-9)
    assert result["states_ok"] == 63


def test_common_phase_across_the_wrap():
    points = [uniform_point(c) * cmath.exp(1j * math.radians(143)) for c in CODES]
    check = COMMON * cmath.exp(1j * math.radians(143)) * 1j * uniform_point(0x07)
    result = run(points, check=check)
    assert result["common_phase_deg"] == pytest.approx(180, abs=1e-9) or \
        result["common_phase_deg"] == pytest.approx(-180, abs=1e-9)
    assert result["phase_rms_deg"] == pytest.approx(0, abs=1e-9)
    assert result["states_ok"] == 65


def test_band_run():
    codes, roles = plan.band_list(), plan.band_roles()
    result = run([uniform_point(c) for c in codes], codes=codes, roles=roles)
    assert result["states_ok"] == 17


@pytest.mark.parametrize("garble", ["short points", "unknown role", "nan", "zero", "phase role on a step",
                                    "no gain states", "zero check"])
def test_garbled_constellation_fails(garble):
    points = [COMMON * uniform_point(c) for c in CODES]
    codes, roles = list(CODES), list(ROLES)
    check = COMMON * 1j * uniform_point(0x07)
    if garble == "short points":
        points = points[:-1]
    elif garble == "unknown role":
        roles[5] = "amplitude"
    elif garble == "nan":
        points[7] = complex(math.nan, 0)
    elif garble == "zero":
        points[9] = 0
    elif garble == "phase role on a step":
        roles[40] = "phase"
    elif garble == "no gain states":
        points, codes, roles = points[:32], codes[:32], roles[:32]
    else:
        check = 0
    with pytest.raises(MeasurementError):
        measure.evaluate(points, codes, roles, check, 0x07)


# IMAGE

EIGHT_PHASES = [45.0 * n for n in range(8)]


def _image_points(wanted, image, offset, phases=EIGHT_PHASES):
    theta = np.radians(phases)
    return wanted * np.exp(1j * theta) + image * np.exp(-1j * theta) + offset


def test_image_fit_returns_known_terms():
    wanted, image, offset = 2e-3 * np.exp(0.3j), 2e-5 * np.exp(-1.1j), 3e-4 - 1e-4j
    result = measure.fit_image(EIGHT_PHASES, _image_points(wanted, image, offset))
    assert result["wanted"] == pytest.approx(wanted, abs=1e-12)
    assert result["image"] == pytest.approx(image, abs=1e-12)
    assert result["offset"] == pytest.approx(offset, abs=1e-12)
    assert result["image_db"] == pytest.approx(-40.0, abs=1e-9)


def test_image_fit_keeps_offset_out_of_the_image():
    # An offset ten times the image must not leak into it, as a two-phase fit would.
    result = measure.fit_image(EIGHT_PHASES, _image_points(1.0, 1e-3, 1e-2))
    assert result["image_db"] == pytest.approx(-60.0, abs=1e-6)


def test_image_fit_tells_wanted_from_image():
    forward = measure.fit_image(EIGHT_PHASES, _image_points(1.0, 0.1, 0))
    backward = measure.fit_image(EIGHT_PHASES, _image_points(0.1, 1.0, 0))
    assert forward["image_db"] == pytest.approx(-20.0, abs=1e-9)
    assert backward["image_db"] == pytest.approx(20.0, abs=1e-9)


def test_image_fit_on_uneven_phases():
    phases = [0, 30, 100, 170, 200, 290]
    result = measure.fit_image(phases, _image_points(1.0, 0.05j, 0.2, phases))
    assert result["image"] == pytest.approx(0.05j, abs=1e-12)


@pytest.mark.parametrize("phases", [[0, 180, 0, 180], [0, 90, 180]])
def test_image_fit_needs_separating_phases(phases):
    with pytest.raises(measure.MeasurementError):
        measure.fit_image(phases, _image_points(1.0, 0.1, 0, phases))


def test_image_fit_garbled_points_fail():
    points = _image_points(1.0, 0.1, 0)
    points[3] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.fit_image(EIGHT_PHASES, points)
    with pytest.raises(measure.MeasurementError):
        measure.fit_image(EIGHT_PHASES[:-1], _image_points(1.0, 0.1, 0))
