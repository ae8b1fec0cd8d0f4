import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flock import measure, post  # noqa: E402

STEPS = 8
STEP_DEG = 45.0
AVERAGED_FRACTION = 0.25


def read_timing(path):
    """tfirst and tstep as the deck wrote them, one 'name = value' a line."""
    found = {}
    for line in Path(path).read_text().split("\n"):
        if line.strip():
            name, equals, value = line.partition("=")
            if not equals:
                raise measure.MeasurementError(f"{path}: line '{line}' is not 'name = value'")
            found[name.strip()] = float(value)
    missing = {"tfirst", "tstep"} - set(found)
    if missing:
        raise measure.MeasurementError(f"{path}: no {', '.join(sorted(missing))}")
    return found["tfirst"], found["tstep"]


def step_points(t, out_i, out_q, tfirst, tstep):
    """One complex output per RF phase, averaged over the last quarter of its hold."""
    points = []
    for step in range(STEPS):
        end = tfirst + (step + 1) * tstep
        begin = end - AVERAGED_FRACTION * tstep
        points.append(complex(measure.window_average(t, out_i, begin, end),
                              measure.window_average(t, out_q, begin, end)))
    return points


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data")
    parser.add_argument("timing")
    args = parser.parse_args()

    folder = post.run_folder()
    tfirst, tstep = read_timing(folder / args.timing)
    t, (out_i, out_q) = post.read_columns(folder / args.data, ["out_i", "out_q"])
    points = step_points(t, out_i, out_q, tfirst, tstep)
    result = measure.fit_image([STEP_DEG * step for step in range(STEPS)], points)

    print(f"image_db = {result['image_db']:.2f}")
    print(f"wanted_mv = {abs(result['wanted']) * 1e3:.4f}")
    print(f"image_phase_deg = {np.degrees(np.angle(result['image'] / result['wanted'])):.1f}")
    print(f"offset_mv = {abs(result['offset']) * 1e3:.4f}")


if __name__ == "__main__":
    post.guarded("image", main)
