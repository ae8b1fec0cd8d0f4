import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flock import plan  # noqa: E402


def read_points(path):
    rows = list(csv.DictReader(open(path)))
    if not rows:
        raise SystemExit(f"{path} holds no states")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("points", help="characterisation_points.csv written by bench/states.py")
    parser.add_argument("png")
    parser.add_argument("--title", required=True)
    args = parser.parse_args()

    rows = read_points(args.points)
    full = [row for row in rows if row["role"] == "phase"]
    steps = [row for row in rows if row["role"] == "gain"]

    # common rotation and scale, from the full-amplitude states
    rotation = sum(complex(float(row["i_mv"]), float(row["q_mv"])) / plan.ideal_output(int(row["code"], 16))
                   for row in full) / len(full)
    if rotation == 0:
        raise SystemExit("the full-amplitude states average to zero")

    figure, axes = plt.subplots(figsize=(5.2, 5.2))
    for group, marker, label in ((full, "o", "32 full-amplitude states"), (steps, "s", "amplitude steps")):
        measured = [complex(float(row["i_mv"]), float(row["q_mv"])) / rotation for row in group]
        axes.plot([z.real for z in measured], [z.imag for z in measured], marker, markersize=4,
                  fillstyle="none", label=label)
    ideal = [plan.ideal_output(int(row["code"], 16)) for row in full + steps]
    axes.plot([z.real for z in ideal], [z.imag for z in ideal], "+", color="0.55", markersize=5,
              label="plan equations, same codes")
    circle = [complex(math.cos(a), math.sin(a)) * abs(plan.ideal_output(0x07)) for a in
              [2 * math.pi * n / 200 for n in range(201)]]
    axes.plot([z.real for z in circle], [z.imag for z in circle], "-", color="0.85", linewidth=0.8)
    axes.set_aspect("equal")
    axes.set_xlabel("I (normalised)")
    axes.set_ylabel("Q (normalised)")
    axes.set_title(args.title, fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=110)


if __name__ == "__main__":
    main()
