import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import lo_gen_checks as checks  # noqa: E402
import lo_timing  # noqa: E402

VDD = 1.8
FCLK = 1.6e9
HALF = 0.5 / FCLK
EDGE = 20e-12
LEVEL = 1.2
START = 4e-9


def trapezoid(t, rise, width, period, edge=EDGE):
    """Full-swing pulses rising at rise (at vdd/2) every period, width long at vdd/2."""
    phase = np.mod(t - rise + edge / 2, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - width) / edge, 0, 1)
    return VDD * (up - down)


def windows(width=0.8 * HALF, shift=(0, 0, 0, 0), order=(0, 1, 2, 3)):
    t = np.arange(0, 12e-9, 1e-12)
    waves = [trapezoid(t, 0.3e-9 + order[k] * HALF + shift[k], width, 4 * HALF) for k in range(4)]
    return t, waves


def test_crossings_known_ramp():
    t = np.array([0.0, 1.0, 2.0])
    assert checks.crossings(t, np.array([0.0, 1.0, 0.0]), 0.25, True) == pytest.approx([0.25])
    assert checks.crossings(t, np.array([0.0, 1.0, 0.0]), 0.25, False) == pytest.approx([1.75])


def test_width_of_clean_windows():
    t, waves = windows()
    figures = checks.window_figures(t, waves, VDD, FCLK, START)
    assert figures["width_min_ps"] == pytest.approx(0.8 * HALF * 1e12, abs=1)
    assert figures["period_error_ps"] < 1
    assert checks.judge_windows(figures, VDD, FCLK) == []


def timing(shift=(0, 0, 0, 0), order=(0, 1, 2, 3), late=0.0):
    t, waves = windows(shift=shift, order=order)
    lines = {"ias0": (1, trapezoid(t, 0.3e-9 + HALF, 0.8 * HALF + late, 4 * HALF))}
    figures, worst = lo_timing.timing_figures(t, waves, lines, LEVEL, FCLK, START)
    return checks.judge_timing({**figures, **worst})


def test_clean_timing_passes():
    assert timing() == []


def test_overlap_fails_whichever_pair():
    for late in range(4):
        shift = [0, 0, 0, 0]
        shift[late] = -0.3 * HALF
        assert any("overlap" in fault for fault in timing(shift=shift))


def test_spacing_limit_is_two_ps():
    assert timing(shift=(0, 1.5e-12, 0, 0)) == []
    assert any("half a master period" in fault for fault in timing(shift=(0, 2.5e-12, 0, 0)))


def test_swapped_windows_fail_spacing():
    assert any("half a master period" in fault for fault in timing(order=(0, 3, 2, 1)))


def test_late_slice_line_fails():
    assert any("ias0" in fault for fault in timing(late=0.25 * HALF))


def test_window_at_twice_the_rate_fails_division():
    t, waves = windows()
    waves[2] = trapezoid(t, 0.3e-9 + 2 * HALF, 0.8 * HALF, 2 * HALF)
    figures = checks.window_figures(t, waves, VDD, FCLK, START)
    assert any("divide" in fault for fault in checks.judge_windows(figures, VDD, FCLK))


def test_half_width_fails():
    t, waves = windows(width=0.4 * HALF)
    figures = checks.window_figures(t, waves, VDD, FCLK, START)
    assert any("width" in fault for fault in checks.judge_windows(figures, VDD, FCLK))


def test_missing_or_garbled_waveform_fails():
    t, waves = windows()
    with pytest.raises(checks.CheckError):
        checks.window_figures(t[:1], [w[:1] for w in waves], VDD, FCLK, START)
    waves[1] = waves[1].copy()
    waves[1][500] = np.nan
    with pytest.raises(checks.CheckError):
        checks.window_figures(t, waves, VDD, FCLK, START)
    with pytest.raises(checks.CheckError):
        checks.window_figures(t, [np.zeros_like(t)] * 4, VDD, FCLK, START)


def test_missing_deck_parameter_fails():
    with pytest.raises(checks.CheckError):
        checks.deck("release", nonexistent=1.0)


def test_narrowest_window_found_whichever_line():
    for narrow in (0, 3):
        t = np.arange(0, 12e-9, 1e-12)
        waves = [trapezoid(t, 0.3e-9 + k * HALF, (0.5 if k == narrow else 0.8) * HALF, 4 * HALF) for k in range(4)]
        figures = checks.window_figures(t, waves, VDD, FCLK, START)
        assert figures["width_min_ps"] == pytest.approx(0.5 * HALF * 1e12, abs=1)
        assert figures["width_max_ps"] == pytest.approx(0.8 * HALF * 1e12, abs=1)


# PLANTED FAULT
# About a minute of simulation at tt: the clean deck and a copy with 15 ps added to W2, side by side.

def test_delayed_window_line_fails_the_speed_check(tmp_path):
    copy = tmp_path / "project"
    (copy / "bench").mkdir(parents=True)
    shutil.copy(lo_timing.DECK, copy / "bench" / "lo_timing.sp")
    patch = ROOT / "tests" / "faults" / "lo_window_delay.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)

    runs = (("clean", lo_timing.DECK), ("delayed", copy / "bench" / "lo_timing.sp"))
    with ThreadPoolExecutor(max_workers=2) as pool:
        (clean, clean_faults), (delayed, delayed_faults) = pool.map(
            lambda run: checks.check_speed("tt", FCLK, run[1], tmp_path / run[0]), runs)
    assert clean_faults == []
    assert delayed["spacing_error_ps"] > 10
    assert any("half a master period" in fault for fault in delayed_faults)
