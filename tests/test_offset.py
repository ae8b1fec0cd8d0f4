import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import offset  # noqa: E402
from flock import plan  # noqa: E402
from flock.measure import MeasurementError  # noqa: E402

VDD = 1.8
TLO = 1 / offset.FLO
TSTATE = offset.CYCLES * TLO
TFIRST = 20e-9
STEP = 20e-12


# SYNTHETIC RUNS

def strobe_wave(t, count):
    """The deck's strobe: count pulses of two LO cycles, one a state."""
    wave = np.zeros_like(t)
    for n in range(count):
        start = TFIRST + n * TSTATE
        wave[(t >= start) & (t < start + 2 * TLO)] = VDD
    return wave


def state_levels(t, levels, tail):
    """A held level per state, each reached one LO cycle after its strobe; the last state is tail long."""
    wave = np.zeros_like(t)
    for n, level in enumerate(levels):
        wave[t >= TFIRST + n * TSTATE + TLO] = level
    return wave


def run_file(path, levels_i, levels_q, tail_cycles=16, drift=0.0):
    """An offset.dat with known per-state levels of out_i and out_q and flat internal nodes.
    drift adds a ramp of that many volts per LO cycle to out_i in the last two cycles of every state."""
    count = len(levels_i)
    stop = TFIRST + (count - 1) * TSTATE + tail_cycles * TLO
    t = np.arange(0, round(stop / STEP) + 1) * STEP
    out_i = state_levels(t, levels_i, tail_cycles)
    out_q = state_levels(t, levels_q, tail_cycles)
    if drift:
        ends = [TFIRST + (n + 1) * TSTATE for n in range(count - 1)] + [stop]
        for end in ends:
            inside = (t >= end - 2 * TLO) & (t < end)
            out_i[inside] += drift * (t[inside] - (end - 2 * TLO)) / TLO
    columns = {"out_i": out_i, "out_q": out_q, "v(strobe)": strobe_wave(t, count)}
    for name in offset.COLUMNS[3:]:
        columns[name] = np.full_like(t, 0.45 if name == "vcm" else 1e-4)
    lines = [" ".join(["time", *offset.COLUMNS])]
    for row in zip(t, *[columns[name] for name in offset.COLUMNS]):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def known_levels():
    codes = plan.characterisation_list()
    levels_i = [1e-4 * (n % 7) - 3e-4 for n in range(len(codes))] + [2e-4]
    levels_q = [-1e-4 * (n % 5) + 1e-4 for n in range(len(codes))] + [-1e-4]
    return levels_i, levels_q


# STATE AVERAGES

def test_levels_recovered(tmp_path):
    levels_i, levels_q = known_levels()
    run_file(tmp_path / "offset.dat", levels_i, levels_q)
    codes, rows, table = offset.score(tmp_path, VDD)
    assert len(rows) == len(codes) + 1
    assert [row["out_i"] for row in rows] == pytest.approx(levels_i, abs=1e-9)
    assert [row["out_q"] for row in rows] == pytest.approx(levels_q, abs=1e-9)
    assert max(abs(row["out_i_drift"]) for row in rows) < 1e-9
    assert (tmp_path / "offset_points.csv").read_text().count("\n") == len(codes) + 2


def test_drift_is_the_change_from_third_to_fourth_cycle(tmp_path):
    levels_i, levels_q = known_levels()
    run_file(tmp_path / "offset.dat", levels_i, levels_q, drift=1e-4)
    _, rows, _ = offset.score(tmp_path, VDD)
    # A ramp of 0.1 mV a cycle over the last two cycles averages 0.05 and 0.15 mV in them. The 20 ps grid
    # does not divide the LO cycle, so the ramp's ends are off by up to one sample.
    assert [row["out_i_drift"] for row in rows] == pytest.approx([1e-4] * len(rows), abs=2e-6)
    assert rows[0]["out_i"] == pytest.approx(levels_i[0] + 1e-4, abs=2e-6)


def test_quadrant_summary(tmp_path):
    levels_i, levels_q = known_levels()
    run_file(tmp_path / "offset.dat", levels_i, levels_q)
    codes, _, table = offset.score(tmp_path, VDD)
    for q in range(4):
        members = [n for n, code in enumerate(codes) if offset.quadrant(code) == q]
        assert table[f"q{q}"]["count"] == len(members) == 16
        values = np.array([levels_i[n] for n in members])
        assert table[f"q{q}"]["i_max"] == pytest.approx(values.max(), abs=1e-9)
        assert table[f"q{q}"]["i_rms"] == pytest.approx(np.sqrt(np.mean(values ** 2)), abs=1e-9)
    assert table["all"]["count"] == 64
    assert "| q3 | 16 |" in offset.report("tt", codes, offset.score(tmp_path, VDD)[1], table)


def test_quadrants_of_the_list():
    codes = plan.characterisation_list()
    assert [offset.quadrant(code) for code in codes[:32]] == [p // 8 for p in range(32)]
    assert [offset.quadrant(code) for code in codes[32:]] == [q for q in range(4) for _ in range(8)]


# FAILURES

def test_missing_strobe_fails(tmp_path):
    levels_i, levels_q = known_levels()
    run_file(tmp_path / "offset.dat", levels_i[:-2], levels_q[:-2])
    with pytest.raises(MeasurementError, match="strobes"):
        offset.score(tmp_path, VDD)


def test_short_last_state_fails(tmp_path):
    levels_i, levels_q = known_levels()
    run_file(tmp_path / "offset.dat", levels_i, levels_q, tail_cycles=2)
    with pytest.raises(MeasurementError, match="last state"):
        offset.score(tmp_path, VDD)


def test_wrong_columns_fail(tmp_path):
    levels_i, levels_q = known_levels()
    path = run_file(tmp_path / "offset.dat", levels_i, levels_q)
    text = path.read_text().split("\n")
    text[0] = text[0].replace("bb_cm", "bb_cmx")
    path.write_text("\n".join(text))
    with pytest.raises(MeasurementError, match="header"):
        offset.score(tmp_path, VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        offset.score(tmp_path, VDD)
