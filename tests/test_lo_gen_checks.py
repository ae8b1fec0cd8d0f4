import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import lo_gen_checks as checks  # noqa: E402

VDD = 1.8
FCLK = 1.6e9
HALF = 0.5 / FCLK
EDGE = 20e-12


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


def test_width_and_gap_of_clean_windows():
    t, waves = windows()
    figures = checks.window_figures(t, waves, VDD, FCLK)
    assert figures["width_min_ps"] == pytest.approx(0.8 * HALF * 1e12, abs=1)
    gap = 0.2 * HALF + EDGE * (0.85 / VDD - 0.5) * 2
    assert figures["gap_ps"] == pytest.approx(gap * 1e12, abs=1)
    assert figures["period_error_ps"] < 1
    assert checks.judge_windows(figures, VDD, FCLK) == []


def test_overlap_is_negative_gap_whichever_pair():
    for late in range(4):
        shift = [0, 0, 0, 0]
        shift[late] = -0.3 * HALF
        t, waves = windows(shift=shift)
        figures = checks.window_figures(t, waves, VDD, FCLK)
        assert figures["gap_ps"] < 0
        assert any("overlap" in fault for fault in checks.judge_windows(figures, VDD, FCLK))


def test_swapped_windows_fail_order():
    t, waves = windows(order=(0, 3, 2, 1))
    figures = checks.window_figures(t, waves, VDD, FCLK)
    assert any("order" in fault for fault in checks.judge_windows(figures, VDD, FCLK))


def test_window_at_twice_the_rate_fails_division():
    t, waves = windows()
    waves[2] = trapezoid(t, 0.3e-9 + 2 * HALF, 0.8 * HALF, 2 * HALF)
    figures = checks.window_figures(t, waves, VDD, FCLK)
    assert any("divide" in fault for fault in checks.judge_windows(figures, VDD, FCLK))


def test_half_width_fails():
    t, waves = windows(width=0.4 * HALF)
    figures = checks.window_figures(t, waves, VDD, FCLK)
    assert any("width" in fault for fault in checks.judge_windows(figures, VDD, FCLK))


def test_missing_or_garbled_waveform_fails():
    t, waves = windows()
    with pytest.raises(checks.CheckError):
        checks.window_figures(t[:1], [w[:1] for w in waves], VDD, FCLK)
    waves[1] = waves[1].copy()
    waves[1][500] = np.nan
    with pytest.raises(checks.CheckError):
        checks.window_figures(t, waves, VDD, FCLK)
    with pytest.raises(checks.CheckError):
        checks.window_figures(t, [np.zeros_like(t)] * 4, VDD, FCLK)


def test_missing_deck_parameter_fails():
    with pytest.raises(checks.CheckError):
        checks.deck("speed", nonexistent=1.0)


def test_narrowest_window_found_whichever_line():
    for narrow in (0, 3):
        t = np.arange(0, 12e-9, 1e-12)
        waves = [trapezoid(t, 0.3e-9 + k * HALF, (0.5 if k == narrow else 0.8) * HALF, 4 * HALF) for k in range(4)]
        figures = checks.window_figures(t, waves, VDD, FCLK)
        assert figures["width_min_ps"] == pytest.approx(0.5 * HALF * 1e12, abs=1)
        assert figures["width_max_ps"] == pytest.approx(0.8 * HALF * 1e12, abs=1)
