import cmath
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flock import corners, spice  # noqa: E402

BUILD = ROOT / "build" / "frontend"
ALL_CORNERS = list(corners.CORNERS) + list(corners.STRESS)


class CheckError(RuntimeError):
    pass


def columns(path, names):
    """wrdata columns by name; wrdata repeats the time column before every vector."""
    rows = spice.read_table(path)
    width = 2 * len(names)
    if any(len(row) != width for row in rows):
        raise CheckError(f"{path} does not hold {len(names)} vectors")
    time = [row[0] for row in rows]
    return time, {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(names)}


def phasor(time, wave, frequency, start):
    """Complex amplitude at one frequency over the whole cycles that follow start."""
    period = 1 / frequency
    count = int((time[-1] - start) / period + 1e-6)
    if count < 1:
        raise CheckError("less than one whole cycle to analyse")
    stop = start + count * period
    total = 0j
    for index in range(len(time) - 1):
        t0, t1 = time[index], time[index + 1]
        if t1 <= start or t0 >= stop:
            continue
        a, b = max(t0, start), min(t1, stop)
        # trapezoid on the clipped interval
        w0 = wave[index] + (wave[index + 1] - wave[index]) * (a - t0) / (t1 - t0)
        w1 = wave[index] + (wave[index + 1] - wave[index]) * (b - t0) / (t1 - t0)
        e0 = cmath.exp(-2j * math.pi * frequency * a)
        e1 = cmath.exp(-2j * math.pi * frequency * b)
        total += 0.5 * (w0 * e0 + w1 * e1) * (b - a)
    return 2 * total / (count * period)


def mean(time, wave, start, stop):
    """Time average of a wave from start to stop."""
    total = 0.0
    for index in range(len(time) - 1):
        t0, t1 = time[index], time[index + 1]
        if t1 <= start or t0 >= stop:
            continue
        a, b = max(t0, start), min(t1, stop)
        w0 = wave[index] + (wave[index + 1] - wave[index]) * (a - t0) / (t1 - t0)
        w1 = wave[index] + (wave[index + 1] - wave[index]) * (b - t0) / (t1 - t0)
        total += 0.5 * (w0 + w1) * (b - a)
    if stop <= start:
        raise CheckError("empty averaging window")
    return total / (stop - start)


def blocks():
    return spice.cells("cgm_bias", "cg_lna", "mixer", "gm_stage")
