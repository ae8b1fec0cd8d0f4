import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flock import measure, post  # noqa: E402

COLUMNS = ["z", "marker"]
SEGMENTS = 4
LEVEL_BAND = 0.25
WINDOW_SPREAD = 0.01
MIN_RESPONSE = 1e-4  # V; 50 mV on a path moves z by about 6 mV


def _crossing(t, mark, before, after, level):
    share = (level - mark[before]) / (mark[after] - mark[before])
    return t[before] + share * (t[after] - t[before])


def windows(t, mark):
    """Averaging window (start, stop) of each segment, where the marker sits at the segment's number.

    The marker rises in half steps, from n - 1/2 to n at the start of window n and on to n + 1/2 at its
    end, so each window is bounded by the crossings of n - 1/4 and n + 1/4.
    """
    t, mark = measure._series(t, mark)
    found = []
    for level in range(1, SEGMENTS + 1):
        index = np.nonzero(np.abs(mark - level) < LEVEL_BAND)[0]
        if not len(index):
            raise measure.MeasurementError(f"marker never reaches level {level}")
        if np.any(np.diff(index) != 1):
            raise measure.MeasurementError(f"marker reaches level {level} more than once")
        before, after = index[0] - 1, index[-1] + 1
        if before < 0 or after >= len(t):
            raise measure.MeasurementError(f"window {level} is cut off by the end of the data")
        if mark[before] > level - LEVEL_BAND or mark[after] < level + LEVEL_BAND:
            raise measure.MeasurementError(f"window {level} is not entered from below and left upwards")
        found.append((_crossing(t, mark, before, before + 1, level - LEVEL_BAND),
                      _crossing(t, mark, after - 1, after, level + LEVEL_BAND)))
    starts = [start for start, _ in found]
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise measure.MeasurementError("segments are out of order")
    lengths = np.array([stop - start for start, stop in found])
    if np.ptp(lengths) > WINDOW_SPREAD * np.mean(lengths):
        raise measure.MeasurementError(f"averaging windows differ in length: {lengths}")
    return found


def slice_phase(t, z, mark):
    """Phase in degrees and the two path responses x and y of the slice.

    The segments drive the I path up, the I path down, the Q path up and the Q path down, so the
    differences cancel the offset and charge injection that every segment shares.
    """
    levels = [measure.window_average(t, z, start, stop) for start, stop in windows(t, mark)]
    x = (levels[0] - levels[1]) / 2
    y = (levels[2] - levels[3]) / 2
    if math.hypot(x, y) < MIN_RESPONSE:
        raise measure.MeasurementError(f"the slice barely responds ({x:.3g} V, {y:.3g} V)")
    return math.degrees(math.atan2(y, x)), x, y


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data")
    args = parser.parse_args()

    folder = post.run_folder()
    t, (z, mark) = post.read_columns(folder / args.data, COLUMNS)
    phase, x, y = slice_phase(t, z, mark)

    print(f"phase_deg = {phase:.4f}")
    print(f"x_mv = {x * 1e3:.5f}")
    print(f"y_mv = {y * 1e3:.5f}")


if __name__ == "__main__":
    post.guarded("slice", main, (IndexError,))
