import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import states  # noqa: E402
from flock.measure import MeasurementError  # noqa: E402

TLO = 1 / 800e6
VDD = 1.62
FIRST = 20e-9


# SYNTHETIC RUNS

def staircase(levels, cycles, tail_cycles):
    """Strobes a state every `cycles` LO cycles. Each state's output starts at its level plus an error
    that falls away linearly to zero at the start of its last two LO cycles, so only those two read
    the level exactly."""
    hold = cycles * TLO
    t = np.linspace(0, FIRST + (len(levels) - 1) * hold + tail_cycles * TLO, 200000)
    out_i = np.zeros_like(t)
    out_q = np.zeros_like(t)
    strobe = np.zeros_like(t)
    for index, level in enumerate(levels):
        start = FIRST + index * hold
        settled = start + hold - 2 * TLO
        inside = (t >= start) & ((t < start + hold) | (index == len(levels) - 1))
        error = np.clip((settled - t) / (hold - 2 * TLO), 0, None) * 1e-3
        out_i[inside] = level.real + error[inside]
        out_q[inside] = level.imag - error[inside]
        strobe[(t >= start) & (t < start + 2 * TLO)] = VDD
    return t, out_i, out_q, strobe


# LAST TWO LO CYCLES

@pytest.mark.parametrize("cycles", [4, 12])
def test_last_two_cycles_of_any_hold(cycles):
    levels = [complex(2e-3, 1e-3), complex(-1e-3, 3e-3), complex(0.5e-3, -0.2e-3)]
    t, out_i, out_q, strobe = staircase(levels, cycles, cycles)
    points = states.state_points(t, out_i, out_q, strobe, len(levels), VDD, TLO)
    assert points == pytest.approx(levels, abs=2e-7)


def test_twelve_cycle_hold_without_the_lo_period_averages_half_the_hold():
    levels = [complex(2e-3, 1e-3), complex(-1e-3, 3e-3)]
    t, out_i, out_q, strobe = staircase(levels, 12, 12)
    points = states.state_points(t, out_i, out_q, strobe, len(levels), VDD)
    # Six cycles back reach four cycles into the error ramp, from 0.4e-3 down to zero, which averages
    # 0.2e-3 over four of the six cycles.
    error = 0.2e-3 * 4 / 6
    assert points[0] == pytest.approx(complex(2e-3 + error, 1e-3 - error), abs=2e-7)


def test_four_cycle_hold_reads_alike_with_and_without_the_lo_period():
    levels = [complex(2e-3, 1e-3), complex(-1e-3, 3e-3)]
    t, out_i, out_q, strobe = staircase(levels, 4, 4)
    assert states.state_points(t, out_i, out_q, strobe, 2, VDD, TLO) == pytest.approx(
        states.state_points(t, out_i, out_q, strobe, 2, VDD), abs=1e-9)


def test_hold_of_no_whole_lo_cycles_fails():
    levels = [complex(2e-3, 1e-3), complex(-1e-3, 3e-3)]
    t, out_i, out_q, strobe = staircase(levels, 4, 4)
    with pytest.raises(MeasurementError, match="whole number"):
        states.state_points(t, out_i, out_q, strobe, 2, VDD, TLO * 1.3)


def test_short_last_state_fails():
    levels = [complex(2e-3, 1e-3), complex(-1e-3, 3e-3)]
    t, out_i, out_q, strobe = staircase(levels, 12, 6)
    with pytest.raises(MeasurementError, match="last state"):
        states.state_points(t, out_i, out_q, strobe, 2, VDD, TLO)
