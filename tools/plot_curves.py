import argparse
import csv
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


STYLE = {"tt": "-o", "ss_cold": "--s", "ff_hot": ":^"}
FREQUENCIES = (400, 600, 800)


def runs(pairs):
    """CORNER=PATH arguments as (corner, path) in the order given."""
    found = []
    for pair in pairs:
        corner, equals, path = pair.partition("=")
        if not equals or not Path(path).is_file():
            raise SystemExit(f"'{pair}' is not CORNER=FILE of an existing file")
        found.append((corner, Path(path)))
    return found


def rows(path):
    found = list(csv.DictReader(open(path)))
    if not found:
        raise SystemExit(f"{path} holds no rows")
    return found


# AMPLITUDE STEPS
def steps(axes, inputs):
    """Gain error of the amplitude steps against the plan's ideal, mean removed, as the constellation
    bench scores them: one panel a corner, one line a quadrant."""
    for panel, (corner, path) in zip(axes, inputs):
        table = [row for row in rows(path) if row["role"] == "gain"]
        for quadrant in range(4):
            group = table[8 * quadrant:8 * quadrant + 8]
            panel.plot([int(row["code"], 16) & 7 for row in group], [float(row["error"]) for row in group],
                       "-o", markersize=3, linewidth=0.8, label=f"quadrant {quadrant}")
        panel.axhspan(-1, 1, color="0.93", zorder=0)
        panel.set_ylim(-2.2, 1.2)
        panel.set_title(corner, fontsize=8)
        panel.set_xlabel("amplitude code a")
        panel.grid(linewidth=0.3)
    axes[0].set_ylabel("gain error (dB)")
    axes[0].legend(fontsize=6)


# S11
def s11(axes, inputs):
    for corner, path in inputs:
        text = path.read_text()
        values = []
        for frequency in FREQUENCIES:
            found = re.findall(rf"^s11_{frequency}_db = (\S+)$", text, re.M)
            if len(found) != 1:
                raise SystemExit(f"{path}: no single s11_{frequency}_db line")
            values.append(float(found[0]))
        axes.plot([f / 1000 for f in FREQUENCIES], values, STYLE.get(corner, "-o"), markersize=4, label=corner)
    axes.axhline(-8, color="0.5", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.legend(fontsize=7)


# COMPRESSION
def compression(axes, inputs):
    for corner, path in inputs:
        table = rows(path)
        power = [float(row["pin_dbm"]) for row in table]
        gain = [float(row["gain_db"]) for row in table]
        axes.plot(power, [value - gain[0] for value in gain], STYLE.get(corner, "-o"), markersize=3, label=corner)
    axes.axhline(-1, color="0.5", linewidth=0.8)
    axes.set_xlabel("input power (dBm)")
    axes.set_ylabel("gain against the first step (dB)")
    axes.legend(fontsize=7)


# BEAM PATTERN
def beam(axes, inputs):
    for corner, path in inputs:
        table = rows(path)
        angles = [float(row["angle_deg"]) for row in table]
        line, = axes.plot(angles, [float(row["upper_db"]) for row in table], STYLE.get(corner, "-")[:-1] or "-",
                          linewidth=0.9, label=corner)
        axes.plot(angles, [float(row["lower_db"]) for row in table], STYLE.get(corner, "-")[:-1] or "-",
                  linewidth=0.6, color=line.get_color(), alpha=0.6)
    for angle in (30, -15):
        axes.axvline(angle, color="0.6", linewidth=0.6)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("angle (degrees)")
    axes.set_ylabel("array output against four 0x07 elements (dB)")
    axes.legend(fontsize=7)


PLOTS = {"steps": steps, "s11": s11, "compression": compression, "beam": beam}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("png")
    parser.add_argument("inputs", nargs="+", help="CORNER=FILE of the run to plot")
    parser.add_argument("--title", required=True)
    args = parser.parse_args()

    inputs = runs(args.inputs)
    if args.plot == "steps":
        figure, axes = plt.subplots(1, len(inputs), figsize=(7.2, 3.0), sharey=True, squeeze=False)
        steps(axes[0], inputs)
        figure.suptitle(args.title, fontsize=8)
    else:
        figure, axes = plt.subplots(figsize=(5.6, 3.6))
        PLOTS[args.plot](axes, inputs)
        axes.set_title(args.title, fontsize=8)
        axes.grid(linewidth=0.3)
    figure.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=100)


if __name__ == "__main__":
    main()
