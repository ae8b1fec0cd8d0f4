import argparse
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
import rf  # noqa: E402
from flock import corners, measure, spice  # noqa: E402

BLOCKS = ("cgm_bias", "cg_lna", "mixer", "lo_gen", "vm_drive", "vm_core", "gm_stage")
BENCHES = ("s11", "p1db")


def limits():
    """Bars of the s11 and p1db rows, as the sign-off configuration holds them."""
    text = (ROOT / "signoff" / "element.limits.toml").read_text()
    rows = {row["name"]: row for row in tomllib.loads(text)["spec"]}
    return rows["s11"]["max"], rows["p1db"]["min"]


def run_one(corner, bench, out):
    """Simulate one bench at one corner in its own folder and return its figure."""
    folder = out / "stress" / corner / bench
    body = spice.cells(*BLOCKS) + spice.inline(ROOT / "bench" / f"{bench}.sp")
    start = time.monotonic()
    spice.run(body, folder, corner)
    minutes = (time.monotonic() - start) / 60
    if bench == "s11":
        return rf.s11(folder / "s11.dat")["s11_max_db"], minutes
    figures, _ = rf.p1db(folder / "p1db.dat")
    return figures["p1db_dbm"], minutes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/rf")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corner", action="append", choices=sorted(corners.STRESS))
    args = parser.parse_args()
    out = ROOT / args.out
    names = args.corner or list(corners.STRESS)
    s11_max, p1db_min = limits()

    # Longest runs first, so the two workers finish together
    jobs = [(corner, bench) for bench in reversed(BENCHES) for corner in names]
    results = {}
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        futures = {job: pool.submit(run_one, job[0], job[1], out) for job in jobs}
        for job, future in futures.items():
            try:
                results[job] = future.result()
            except (spice.SimulationError, measure.MeasurementError, OSError, ValueError) as error:
                results[job] = error

    # TABLE
    lines = ["| corner | s11_max_db | p1db_dbm | result |", "|---|---|---|---|"]
    failed = 0
    for corner in names:
        cells, ok = [], True
        for bench in BENCHES:
            found = results[(corner, bench)]
            if isinstance(found, Exception):
                print(f"{corner} {bench}: {found}", file=sys.stderr)
                cells.append("run failed")
                ok = False
                continue
            value, minutes = found
            cells.append(f"{value:.2f}")
            print(f"{corner} {bench}: {value:.3f} in {minutes:.1f} min", file=sys.stderr)
            ok &= value < s11_max if bench == "s11" else value >= p1db_min
        failed += not ok
        lines.append(f"| {corner} | {cells[0]} | {cells[1]} | {'pass' if ok else 'fail'} |")
    lines += ["", f"S11 must stay below {s11_max} dB and P1dB at or above {p1db_min} dBm. "
              "Schematic netlists, vm_core without its route estimates."]

    table = "\n".join(lines) + "\n"
    out.mkdir(parents=True, exist_ok=True)
    (out / "stress.md").write_text(table)
    print(table, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
