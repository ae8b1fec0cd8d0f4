import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flock import measure, plan, post  # noqa: E402

LISTS = {
    "characterisation": (plan.characterisation_list, plan.characterisation_roles),
    "band": (plan.band_list, plan.band_roles),
}


AVERAGED_CYCLES = 2


def state_points(t, out_i, out_q, strobe, count, vdd, tlo=None):
    """One complex output per state, averaged over its last two LO cycles. Without the LO period the
    hold is taken as four LO cycles, as in the constellation run."""
    edges = measure.strobe_edges(t, strobe, vdd / 2)
    if len(edges) != count:
        raise measure.MeasurementError(f"expected {count} strobes, found {len(edges)}")
    hold = float(np.median(np.diff(edges)))
    if t[-1] - edges[-1] < 0.9 * hold:
        raise measure.MeasurementError(f"the last state is held {t[-1] - edges[-1]:.3g} s, short of {hold:.3g} s")
    if tlo is None:
        window = hold / 2
    else:
        cycles = hold / tlo
        if not (math.isfinite(cycles) and cycles >= AVERAGED_CYCLES - 1e-3 and abs(cycles - round(cycles)) < 1e-3):
            raise measure.MeasurementError(f"a state is held {cycles:.4g} LO cycles, not a whole number of at "
                                           f"least {AVERAGED_CYCLES}")
        window = AVERAGED_CYCLES * tlo
    ends = list(edges[1:]) + [t[-1]]
    points = []
    for end in ends:
        begin = end - window
        points.append(complex(measure.window_average(t, out_i, begin, end),
                              measure.window_average(t, out_q, begin, end)))
    return points


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("list", choices=sorted(LISTS))
    parser.add_argument("data")
    parser.add_argument("--timing", help="'tlo = value' file of the deck, for holds other than four LO cycles")
    args = parser.parse_args()

    folder = post.run_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    codes_of, roles_of = LISTS[args.list]
    codes, roles = codes_of(), roles_of()
    check_code = codes[0]

    t, (out_i, out_q, strobe) = post.read_columns(folder / args.data, ["out_i", "out_q", "v(strobe)"])
    tlo = post.lo_period(folder / args.timing) if args.timing else None
    points = state_points(t, out_i, out_q, strobe, len(codes) + 1, vdd, tlo)
    result = measure.evaluate(points[:-1], codes, roles, points[-1], check_code)

    with open(folder / f"{args.list}_points.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["entry", "code", "role", "i_mv", "q_mv", "error"])
        for entry, (code, role, point, error) in enumerate(zip(codes, roles, points, result["errors"])):
            writer.writerow([entry, f"0x{code:02X}", role, f"{point.real * 1e3:.5f}", f"{point.imag * 1e3:.5f}", f"{error:.4f}"])
        writer.writerow([len(codes), f"0x{check_code:02X}", "check", f"{points[-1].real * 1e3:.5f}",
                         f"{points[-1].imag * 1e3:.5f}", f"{result['check_advance_deg']:.4f}"])

    print(f"phase_rms_deg = {result['phase_rms_deg']:.4f}")
    print(f"gain_rms_db = {result['gain_rms_db']:.4f}")
    print(f"states_ok = {result['states_ok']}")
    print(f"check_advance_deg = {result['check_advance_deg']:.3f}")
    print(f"full_scale_mv = {abs(points[0]) * 1e3:.4f}")


if __name__ == "__main__":
    post.guarded("states", main)
