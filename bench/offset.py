import argparse
import csv
import math
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from flock import corners, measure, plan, post, spice  # noqa: E402

BLOCKS = ("cgm_bias", "cg_lna", "mixer", "lo_gen", "vm_drive", "vm_core", "gm_stage")
FLO = 600e6
CYCLES = 4  # LO cycles a state is held
SIGNALS = ["out_i", "out_q", "bb_i", "bb_q", "bb_cm", "rf_cm", "z_i", "z_q", "z_cm"]
COLUMNS = ["out_i", "out_q", "v(strobe)", *SIGNALS[2:], "vcm"]


# MEASUREMENT

def state_windows(t, strobe, count, vdd, flo=FLO):
    """(start, end) of every state, from one strobe to the next or to the end of the run."""
    edges = measure.strobe_edges(t, strobe, vdd / 2)
    if len(edges) != count:
        raise measure.MeasurementError(f"expected {count} strobes, found {len(edges)}")
    hold = float(np.median(np.diff(edges)))
    if abs(hold * flo - CYCLES) > 0.01:
        raise measure.MeasurementError(f"states are held {hold * flo:.3f} LO cycles, not {CYCLES}")
    if t[-1] - edges[-1] < 0.9 * hold:
        raise measure.MeasurementError(f"the last state is held {t[-1] - edges[-1]:.3g} s, short of {hold:.3g} s")
    return list(zip(edges, list(edges[1:]) + [t[-1]]))


def state_offsets(t, signals, strobe, count, vdd, flo=FLO):
    """Per state: the average of every signal over its last two LO cycles, as the constellation averages,
    and the change of out_i and out_q from the third to the fourth LO cycle before its end."""
    cycle = 1 / flo
    found = []
    for start, end in state_windows(t, strobe, count, vdd, flo):
        row = {name: measure.window_average(t, values, end - 2 * cycle, end) for name, values in signals.items()}
        for name in ("out_i", "out_q"):
            third = measure.window_average(t, signals[name], end - 2 * cycle, end - cycle)
            fourth = measure.window_average(t, signals[name], end - cycle, end)
            row[f"{name}_drift"] = fourth - third
        found.append(row)
    return found


def quadrant(code):
    return (code >> 3) // 8


def summary(codes, rows):
    """min, max and rms of the I and Q offsets and of their magnitude, per quadrant and over all states."""
    groups = {f"q{q}": [n for n, code in enumerate(codes) if quadrant(code) == q] for q in range(4)}
    groups["all"] = list(range(len(codes)))
    table = {}
    for name, members in groups.items():
        if not members:
            raise measure.MeasurementError(f"no state in {name}")
        i = np.array([rows[n]["out_i"] for n in members])
        q = np.array([rows[n]["out_q"] for n in members])
        magnitude = np.hypot(i, q)
        table[name] = {"count": len(members)}
        for label, values in (("i", i), ("q", q), ("mag", magnitude)):
            table[name][f"{label}_min"] = float(values.min())
            table[name][f"{label}_max"] = float(values.max())
            table[name][f"{label}_rms"] = float(np.sqrt(np.mean(values ** 2)))
    return table


def score(folder, vdd):
    """Offset table of one run folder; writes offset_points.csv and returns the states and the summary."""
    t, columns = post.read_columns(Path(folder) / "offset.dat", COLUMNS)
    data = dict(zip(COLUMNS, columns))
    codes = plan.characterisation_list()
    signals = {name: data[name] for name in SIGNALS}
    rows = state_offsets(t, signals, data["v(strobe)"], len(codes) + 1, vdd)
    with open(Path(folder) / "offset_points.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["entry", "code", *[f"{name}_mv" for name in SIGNALS], "out_i_drift_mv", "out_q_drift_mv"])
        for entry, row in enumerate(rows):
            code = codes[entry % len(codes)]
            writer.writerow([entry, f"0x{code:02X}", *[f"{row[name] * 1e3:.4f}" for name in SIGNALS],
                             f"{row['out_i_drift'] * 1e3:.4f}", f"{row['out_q_drift'] * 1e3:.4f}"])
    return codes, rows, summary(codes, rows[:len(codes)])


def report(corner, codes, rows, table):
    lines = [f"Output offset, RF source at zero, offset bench, {corner}, schematic (mV)", "",
             "| states | count | I min | I max | I rms | Q min | Q max | Q rms | magnitude max | magnitude rms |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, row in table.items():
        lines.append(f"| {name} | {row['count']} | {row['i_min'] * 1e3:.3f} | {row['i_max'] * 1e3:.3f} "
                     f"| {row['i_rms'] * 1e3:.3f} | {row['q_min'] * 1e3:.3f} | {row['q_max'] * 1e3:.3f} "
                     f"| {row['q_rms'] * 1e3:.3f} | {row['mag_max'] * 1e3:.3f} | {row['mag_rms'] * 1e3:.3f} |")
    drift = max(max(abs(row["out_i_drift"]), abs(row["out_q_drift"])) for row in rows[:len(codes)])
    last, first = rows[-1], rows[0]
    lines += ["", f"largest change from the third to the fourth LO cycle of a state: {drift * 1e3:.3f} mV",
              f"0x{codes[0]:02X} after four cycles: I {first['out_i'] * 1e3:.3f}, Q {first['out_q'] * 1e3:.3f}; "
              f"after sixteen cycles at the end: I {last['out_i'] * 1e3:.3f}, Q {last['out_q'] * 1e3:.3f}"]
    return "\n".join(lines) + "\n"


# RUNS

def run_corner(corner, out):
    folder = out / corner
    body = spice.cells(*BLOCKS) + spice.inline(ROOT / "bench" / "offset.sp")
    start = time.monotonic()
    spice.run(body, folder, corner)
    codes, rows, table = score(folder, corners.find(corner).vdd)
    minutes = (time.monotonic() - start) / 60
    text = report(corner, codes, rows, table) + f"run time {minutes:.1f} min on one core\n"
    (folder / "offset.md").write_text(text)
    return text


def run_phase180(out):
    """The constellation at tt with the RF phase advanced by 180 degrees (the source amplitude negated),
    scored as the sign-off scores it."""
    folder = out / "constellation_180"
    deck = ROOT / "bench" / "constellation.sp"
    line = next(line for line in deck.read_text().split("\n") if line.startswith(".param arf="))
    amplitude = line.split("=", 1)[1].strip()
    body = spice.cells(*BLOCKS) + spice.inline(deck, {"arf": f"-{amplitude}"})
    spice.run(body, folder, "tt")
    scored = subprocess.run([sys.executable, str(ROOT / "bench" / "states.py"), "characterisation", "constellation.dat"],
                            cwd=folder, env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    if scored.returncode != 0:
        raise measure.MeasurementError(f"scoring failed in {folder}: {scored.stderr.strip()}")
    return "constellation bench, tt, schematic, RF phase advanced by 180 degrees\n" + scored.stdout


def main():
    parser = argparse.ArgumentParser(description="Output offset of the element with the RF source at zero.")
    parser.add_argument("command", choices=["run", "score", "phase180"])
    parser.add_argument("--corner", action="append", help="corner, repeatable (default tt)")
    parser.add_argument("--out", default="build/offset")
    parser.add_argument("--folder", help="run folder to score again")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    out = (ROOT / args.out).resolve()

    if args.command == "score":
        if not args.folder:
            raise SystemExit("score needs --folder")
        corner = (args.corner or ["tt"])[0]
        codes, rows, table = score(args.folder, corners.find(corner).vdd)
        print(report(corner, codes, rows, table), end="")
        return 0
    if args.command == "phase180":
        print(run_phase180(out), end="")
        return 0

    names = args.corner or ["tt"]
    for name in names:
        corners.find(name)
    failed = False
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        futures = {name: pool.submit(run_corner, name, out) for name in names}
        for name, future in futures.items():
            try:
                print(future.result())
            except (spice.SimulationError, measure.MeasurementError, OSError, ValueError) as error:
                print(f"offset {name}: {error}", file=sys.stderr)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
