import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import slice as slice_bench  # noqa: E402
from flock.measure import MeasurementError  # noqa: E402

TLO = 1 / 600e6
TSTART = 5e-9
TSEGMENT = 4 * TLO
TAVERAGE = 2 * TLO
EDGE = 1e-12
OFFSET = -75e-3
RIPPLE = 2e-3
DELAY = 0.1e-9  # z answers a new input at the next share, not at once


# SYNTHETIC RUNS

def marker_corners(levels=(1, 2, 3, 4)):
    """The deck's marker: level n over the last two LO cycles of segment n, 1/2 before the first."""
    times, values = [0.0], [0.5]
    for number, level in enumerate(levels, start=1):
        end = TSTART + number * TSEGMENT
        times += [end - TAVERAGE, end - TAVERAGE + EDGE, end, end + EDGE]
        values += [values[-1], level, level, level + 0.5]
    return np.array(times), np.array(values)


def synthetic(phase_deg=30.0, amplitude=1.5e-3, scale_y=1.0, order=(0, 1, 2, 3), levels=(1, 2, 3, 4)):
    """Time, z and marker of a slice with a known response, an offset and LO-rate ripple on z.

    order lists which of the responses +x, -x, +y, -y each segment carries, so a swapped polarity or
    path can be built.
    """
    times, values = marker_corners(levels)
    t = np.union1d(np.arange(0, TSTART + 4 * TSEGMENT + 0.1e-9, 2e-12), times)
    x = amplitude * math.cos(math.radians(phase_deg))
    y = amplitude * math.sin(math.radians(phase_deg)) * scale_y
    responses = [x, -x, y, -y]
    segment = np.clip(((t - TSTART - DELAY) // TSEGMENT).astype(int), 0, 3)
    level = np.array([responses[order[n]] for n in range(4)])[segment]
    z = OFFSET + level + RIPPLE * np.sin(2 * math.pi * t / TLO + 0.3)
    return t, z, np.interp(t, times, values)


def write_run(folder, t, z, mark, header=" time  z  marker"):
    path = Path(folder) / "slice.dat"
    rows = "\n".join(f" {a:.10e}  {b:.10e}  {c:.10e}" for a, b, c in zip(t, z, mark))
    path.write_text(f"{header}\n{rows}\n")
    return path


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "slice.py"), "slice.dat"],
                          cwd=ROOT, capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})


# KNOWN ANSWERS

@pytest.mark.parametrize("phase", [5.6, 30.0, 84.4, 120.0, -60.0])
def test_known_phase(phase):
    found, x, y = slice_bench.slice_phase(*synthetic(phase))
    assert found == pytest.approx(phase, abs=1e-3)
    assert math.hypot(x, y) == pytest.approx(1.5e-3, rel=1e-4)


def test_windows_follow_the_marker():
    t, _, mark = synthetic()
    found = slice_bench.windows(t, mark)
    for number, (start, stop) in enumerate(found, start=1):
        end = TSTART + number * TSEGMENT
        assert start == pytest.approx(end - TAVERAGE + EDGE / 2, abs=1e-13)
        assert stop == pytest.approx(end + EDGE / 2, abs=1e-13)


def test_swapped_polarity_mirrors_the_phase():
    found, _, _ = slice_bench.slice_phase(*synthetic(30.0, order=(1, 0, 2, 3)))
    assert found == pytest.approx(150.0, abs=1e-3)
    found, _, _ = slice_bench.slice_phase(*synthetic(30.0, order=(0, 1, 3, 2)))
    assert found == pytest.approx(-30.0, abs=1e-3)


def test_swapped_paths_complement_the_phase():
    found, _, _ = slice_bench.slice_phase(*synthetic(30.0, order=(2, 3, 0, 1)))
    assert found == pytest.approx(60.0, abs=1e-3)


def test_factor_of_two_on_one_path():
    found, _, _ = slice_bench.slice_phase(*synthetic(30.0, scale_y=2.0))
    assert found == pytest.approx(math.degrees(math.atan(2 * math.tan(math.radians(30.0)))), abs=1e-3)
    assert abs(found - 30.0) > 10


def test_script_prints_the_phase(tmp_path):
    write_run(tmp_path, *synthetic(20.0))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "phase_deg = 20.000" in done.stdout


# BROKEN INPUT

def test_missing_file_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "phase_deg" not in done.stdout


@pytest.mark.parametrize("garble", ["header", "text", "ragged", "short", "empty"])
def test_garbled_file_fails(tmp_path, garble):
    t, z, mark = synthetic()
    path = write_run(tmp_path, t, z, mark)
    lines = path.read_text().split("\n")
    if garble == "header":
        lines[0] = " time  v(z_in)  marker"
    elif garble == "text":
        lines[500] = lines[500].replace("e", "x", 1)
    elif garble == "ragged":
        lines[500] = lines[500].rsplit(" ", 1)[0]
    elif garble == "short":
        lines = lines[:6]
    else:
        lines = []
    path.write_text("\n".join(lines))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "phase_deg" not in done.stdout


@pytest.mark.parametrize("levels", [(1, 2, 3, 3), (1, 2, 4, 5), (2, 1, 3, 4)])
def test_wrong_marker_fails(levels):
    with pytest.raises(MeasurementError):
        slice_bench.slice_phase(*synthetic(levels=levels))


def test_unequal_windows_fail():
    t, z, mark = synthetic()
    end = TSTART + 3 * TSEGMENT
    mark = np.where((t > end - TAVERAGE - 0.2e-9) & (t < end - TAVERAGE), 3.0, mark)
    with pytest.raises(MeasurementError):
        slice_bench.slice_phase(t, z, mark)


def test_cut_off_run_fails():
    t, z, mark = synthetic()
    keep = t < TSTART + 4 * TSEGMENT - 0.5e-9
    with pytest.raises(MeasurementError):
        slice_bench.slice_phase(t[keep], z[keep], mark[keep])


def test_dead_slice_fails():
    t, _, mark = synthetic()
    with pytest.raises(MeasurementError):
        slice_bench.slice_phase(t, np.full(len(t), OFFSET), mark)
