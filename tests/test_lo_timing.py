import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import lo_timing  # noqa: E402
from flock.measure import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
LEVEL = 1.2
FCLK = 1.6e9
HALF = 0.5 / FCLK
EDGE = 30e-12
WIDTH = 0.8 * HALF  # from the start of the rise to the start of the fall
START = 0.2e-9
STEP = 0.5e-12


def time_axis(stop=8e-9):
    return np.arange(0, stop, STEP)


def trapezoid(t, start, width, period=4 * HALF, edge=EDGE):
    """Full-swing pulses whose rise starts at start every period and whose fall starts width later."""
    phase = np.mod(t - start, period)
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - width) / edge, 0, 1))


def rise_at_level(start):
    return start + EDGE * LEVEL / VDD


def fall_at_level(start, width=WIDTH):
    return start + width + EDGE * (1 - LEVEL / VDD)


def mixer(t, shift=(0, 0, 0, 0), order=(0, 1, 2, 3)):
    return [trapezoid(t, START + order[k] * HALF + shift[k], WIDTH) for k in range(4)]


def figures(t, waves, lines, start=1e-9):
    return lo_timing.timing_figures(t, waves, lines, LEVEL, FCLK, start)[0]


# MIXER WINDOWS

def test_clean_windows_have_known_spacing_gap_and_width():
    t = time_axis()
    found = figures(t, mixer(t), {})
    assert found["spacing_error_ps"] == pytest.approx(0, abs=0.01)
    gap = rise_at_level(START + HALF) - fall_at_level(START)
    assert found["gap_min_ps"] == pytest.approx(gap * 1e12, abs=0.01)
    width = fall_at_level(START) - rise_at_level(START)
    assert found["width_min_ps"] == pytest.approx(width * 1e12, abs=0.01)
    assert found["width_spread_ps"] == pytest.approx(0, abs=0.01)


def test_narrow_odd_windows_give_their_spread():
    t = time_axis()
    waves = [trapezoid(t, START + k * HALF + (2e-12 if k % 2 else 0), WIDTH - (4e-12 if k % 2 else 0))
             for k in range(4)]
    found = figures(t, waves, {})
    assert found["width_spread_ps"] == pytest.approx(4, abs=0.01)
    assert found["spacing_error_ps"] == pytest.approx(0, abs=0.01)


def test_one_late_window_gives_its_delay_as_spacing_error():
    t = time_axis()
    found = figures(t, mixer(t, shift=(0, 0, 15e-12, 0)), {})
    assert found["spacing_error_ps"] == pytest.approx(15, abs=0.01)
    assert found["spacing_mean_ps"] == pytest.approx(0, abs=0.01)


def test_clean_windows_imply_no_image():
    t = time_axis()
    assert figures(t, mixer(t), {})["window_image_db"] < -80


def test_one_late_window_implies_its_image():
    # window 2 late by d turns by delta = 2 pi f_LO d: |b / a| = 2 sin(delta / 2) / |3 + exp(j delta)|
    t = time_axis()
    delay = 15e-12
    delta = 2 * np.pi * 0.5 * FCLK * delay
    expected = 20 * np.log10(2 * np.sin(delta / 2) / abs(3 + np.exp(1j * delta)))
    found = figures(t, mixer(t, shift=(0, 0, delay, 0)), {})
    assert found["window_image_db"] == pytest.approx(expected, abs=0.05)


def test_swapped_windows_fail_spacing():
    t = time_axis()
    found = figures(t, mixer(t, order=(0, 3, 2, 1)), {})
    assert found["spacing_error_ps"] > 0.5 * HALF * 1e12


def test_overlap_is_a_negative_gap():
    t = time_axis()
    found = figures(t, mixer(t, shift=(0, 0, -0.3 * HALF, 0)), {})
    assert found["gap_min_ps"] < 0


# SLICE LINES

def test_slice_margin_against_the_next_window():
    t = time_axis()
    late = 20e-12
    lines = {"ias0": (1, trapezoid(t, START + HALF + 5e-12, WIDTH + late - 5e-12))}
    found = figures(t, mixer(t), lines)
    margin = rise_at_level(START + 2 * HALF) - fall_at_level(START + HALF, WIDTH + late)
    entry = rise_at_level(START + HALF + 5e-12) - fall_at_level(START)
    assert found["slice_margin_ps"] == pytest.approx(margin * 1e12, abs=0.01)
    assert found["slice_entry_margin_ps"] == pytest.approx(entry * 1e12, abs=0.01)


def test_slice_line_into_the_next_window_is_negative():
    t = time_axis()
    lines = {"qbrf": (3, trapezoid(t, START + 3 * HALF, WIDTH + 0.4 * HALF))}
    found = figures(t, mixer(t), lines)
    assert found["slice_margin_ps"] < 0


def test_slice_line_in_the_wrong_window_is_negative():
    t = time_axis()
    lines = {"ias0": (1, trapezoid(t, START + 2 * HALF, WIDTH))}
    assert figures(t, mixer(t), lines)["slice_margin_ps"] < 0


def test_worst_line_is_named():
    t = time_axis()
    lines = {"ias0": (1, trapezoid(t, START + HALF, WIDTH)),
             "qah2": (0, trapezoid(t, START, WIDTH + 10e-12))}
    worst = lo_timing.timing_figures(t, mixer(t), lines, LEVEL, FCLK, 1e-9)[1]
    assert worst["slice_margin_line"] == "qah2"


# MISSING OR GARBLED INPUT

def test_flat_or_garbled_lines_fail():
    t = time_axis()
    with pytest.raises(MeasurementError):
        figures(t, mixer(t), {"ias0": (1, np.zeros_like(t))})
    waves = mixer(t)
    waves[2] = waves[2].copy()
    waves[2][3000] = np.nan
    with pytest.raises(MeasurementError):
        figures(t, waves, {})
    with pytest.raises(MeasurementError):
        figures(t[:1], [wave[:1] for wave in mixer(t)], {})


def test_too_short_a_run_fails():
    t = time_axis(stop=1.6e-9)
    with pytest.raises(MeasurementError):
        figures(t, mixer(t), {}, start=0.1e-9)


def test_operating_point_file(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text((CASES / "lo_timing_op.txt").read_text())
    found = lo_timing.read_operating_point(path)
    assert found["vcm_v"] == pytest.approx(0.45)
    assert found["fclk_hz"] == pytest.approx(1.6e9)
    path.write_text((CASES / "lo_timing_op.txt").read_text().replace("vth_mixer_v", "vth_other_v"))
    with pytest.raises(MeasurementError):
        lo_timing.read_operating_point(path)
    path.write_text((CASES / "lo_timing_op.txt").read_text().replace("0.7926", "0.79.26"))
    with pytest.raises(MeasurementError):
        lo_timing.read_operating_point(path)


def test_scores_a_written_run_and_rejects_a_cut_one(tmp_path):
    t = np.arange(0, 6e-9, 2e-12)
    waves = {f"v(m{k})": wave for k, wave in enumerate(mixer(t))}
    for k in range(4):
        waves[f"v(w{k})"] = waves[f"v(m{k})"]
    for name, window in lo_timing.LINE_WINDOW.items():
        waves[f"v({name})"] = trapezoid(t, START + window * HALF, WIDTH)
    table = np.column_stack([t] + [waves[name] for name in lo_timing.COLUMNS])
    text = " ".join(["time"] + lo_timing.COLUMNS) + "\n" + "\n".join(" ".join(f"{x:.9g}" for x in row) for row in table)
    (tmp_path / lo_timing.DATA).write_text(text + "\n")
    (tmp_path / lo_timing.OPERATING_POINT).write_text((CASES / "lo_timing_op.txt").read_text())
    found, worst = lo_timing.score(tmp_path)
    assert found["threshold_v"] == pytest.approx(0.45 + 0.7926)
    assert found["spacing_error_ps"] < 0.1
    assert found["slice_margin_ps"] > 0

    (tmp_path / lo_timing.DATA).write_text(text.rsplit("\n", 1)[0] + "\n1e-9 0.5\n")
    with pytest.raises(MeasurementError):
        lo_timing.score(tmp_path)
    (tmp_path / lo_timing.DATA).unlink()
    with pytest.raises(OSError):
        lo_timing.score(tmp_path)
