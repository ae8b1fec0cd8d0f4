import argparse
import os
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
import frontend_op  # noqa: E402
import lo_gen_checks  # noqa: E402
import rf  # noqa: E402
from flock import corners, measure, spice  # noqa: E402

ELEMENT = ("cgm_bias", "cg_lna", "mixer", "lo_gen", "vm_drive", "vm_core", "gm_stage")
FRONT_END = ("cgm_bias", "cg_lna", "mixer", "gm_stage")
LNA_DEVICES = ("xl.xmcg", "xl.xmsk")
GM_DEVICES = ("xg.xmi1", "xg.xmi2", "xg.xti1", "xg.xti2", "xg.xmq1", "xg.xmq2", "xg.xtq1", "xg.xtq2")
LO_CLOCK = 1.6e9
BAND_FLO = "800meg"


# Netlist of vm_core: its schematic, or with --core an extracted netlist (as signoff writes it)
CORE = None


class CrossingError(RuntimeError):
    pass


def block_cells(*names):
    """Include lines of blocks, with vm_core from CORE where one is given."""
    return spice.cells(*names, netlists={"vm_core": CORE} if CORE else None)


def limits():
    text = (ROOT / "signoff" / "element.limits.toml").read_text()
    return {row["name"]: row for row in tomllib.loads(text)["spec"]}


# BENCHES
# Each returns a list of (block, bench, figure name, value, limit text, pass).

def _deck_row(block, deck, name, row, cells, corner, folder, bars, note=""):
    """One figure of a plain deck held to the max of its row."""
    log = spice.run(block_cells(*cells) + spice.inline(ROOT / "bench" / f"{deck}.sp"), folder, corner)
    value = figure(log, name, folder)
    bar = bars[row]["max"]
    return [(block, deck, name, value, f"<= {bar}{note}", value <= bar)]


def bias_startup(corner, folder, bars):
    return _deck_row("cgm_bias", "bias_startup", "start_ns", "bias_startup", FRONT_END, corner, folder, bars)


def bias_step(corner, folder, bars):
    return _deck_row("cgm_bias", "bias_step", "overshoot_pct", "bias_stability", FRONT_END, corner, folder, bars)


def operating_point(corner, folder, bars):
    log = spice.run(spice.cells(*FRONT_END) + spice.inline(ROOT / "bench" / "frontend_op.sp"), folder, corner)
    devices = frontend_op.parse(log, folder)
    rows = []
    for block, names in (("cg_lna", LNA_DEVICES), ("gm_stage", GM_DEVICES)):
        margins = {name: devices[name]["vds"] - devices[name]["vdsat"] for name in names}
        worst = min(margins, key=margins.get)
        rows.append((block, "frontend_op", f"margin_v ({worst})", margins[worst], "> 0", margins[worst] > 0))
    return rows


def s11(corner, folder, bars):
    spice.run(block_cells(*ELEMENT) + spice.inline(ROOT / "bench" / "s11.sp"), folder, corner)
    value = rf.s11(folder / "s11.dat")["s11_max_db"]
    bar = bars["s11"]["max"]
    return [("cg_lna", "s11", "s11_max_db", value, f"<= {bar}", value <= bar)]


def lo_speed(corner, folder, bars):
    found, faults = lo_gen_checks.check_speed(corner, LO_CLOCK, folder=folder)
    half_ps = 0.5e12 / LO_CLOCK
    share = found["width_min_ps"] / half_ps
    rows = [("lo_gen", "lo_gen speed 1.6 GHz", "width_min_share", share, f">= {lo_gen_checks.MIN_WIDTH}",
             share >= lo_gen_checks.MIN_WIDTH),
            ("lo_gen", "lo_gen speed 1.6 GHz", "gap_ps", found["gap_ps"], "> 0", found["gap_ps"] > 0),
            ("lo_gen", "lo_gen speed 1.6 GHz", "faults", len(faults), "0, found: " + "; ".join(faults) if faults else "0",
             not faults)]
    return rows


def power(corner, folder, bars):
    """Supply power, printed: its row holds at tt only, so a crossing has no limit to judge."""
    log = spice.run(block_cells(*ELEMENT) + spice.inline(ROOT / "bench" / "power.sp"), folder, corner)
    value = figure(log, "power_mw", folder)
    return [("element", "power", "power_mw", value, f"none here ({bars['power']['max']} at tt only)", None)]


def band(corner, folder, bars):
    spice.run(block_cells(*ELEMENT) + spice.inline(ROOT / "bench" / "band.sp", {"flo": BAND_FLO}), folder, corner)
    scored = subprocess.run([sys.executable, str(ROOT / "bench" / "states.py"), "band", "band.dat"], cwd=folder,
                            env={**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(corners.find(corner).vdd)},
                            capture_output=True, text=True)
    if scored.returncode != 0:
        raise CrossingError(f"band scoring failed in {folder}: {scored.stderr.strip()}")
    value = figure(scored.stdout, "states_ok", folder)
    bar = bars["function"]["min"]
    return [("vm_core", f"band {BAND_FLO}", "states_ok", value, f">= {bar}", value >= bar)]


def figure(log, name, folder):
    found = spice.values(log)
    if name not in found:
        raise CrossingError(f"{folder} printed no {name}")
    return found[name]


# Longest first, so that two workers finish together
BENCHES = {
    "band": band,
    "s11": s11,
    "power": power,
    "bias_startup": bias_startup,
    "lo_speed": lo_speed,
    "bias_step": bias_step,
    "frontend_op": operating_point,
}
BLOCK_OF = {"band": "vm_core", "s11": "cg_lna", "power": "element", "bias_startup": "cgm_bias",
            "lo_speed": "lo_gen", "bias_step": "cgm_bias", "frontend_op": "cg_lna, gm_stage"}


def run_one(corner, bench, out, bars):
    folder = out / corner / bench
    start = time.monotonic()
    try:
        rows = BENCHES[bench](corner, folder, bars)
    except (spice.SimulationError, measure.MeasurementError, lo_gen_checks.CheckError, frontend_op.common.CheckError,
            CrossingError, OSError, ValueError, KeyError, IndexError) as error:
        rows = [(BLOCK_OF[bench], bench, "run failed", float("nan"), str(error).split("\n")[0], False)]
    return rows, (time.monotonic() - start) / 60


def main():
    parser = argparse.ArgumentParser(description="Each block's shortest bench at the crossing corners.")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corner", action="append", choices=sorted(corners.CROSSINGS))
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES))
    parser.add_argument("--band", action="store_true", help=f"add the band run at {BAND_FLO}, 12 to 38 CPU minutes a crossing")
    parser.add_argument("--core", help="extracted netlist of vm_core to simulate in place of its schematic")
    args = parser.parse_args()
    global CORE
    if args.core:
        CORE = Path(args.core).resolve()
        if not CORE.is_file():
            parser.error(f"no netlist {CORE}")
    out = (ROOT / args.out).resolve()
    names = args.corner or list(corners.CROSSINGS)
    benches = args.bench or [name for name in BENCHES if name != "band" or args.band]
    bars = limits()

    jobs = [(corner, bench) for bench in BENCHES if bench in benches for corner in names]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {job: pool.submit(run_one, job[0], job[1], out, bars) for job in jobs}
        results = {job: future.result() for job, future in futures.items()}

    # TABLE
    lines = ["| block | bench | crossing | figure | value | limit | result |", "|---|---|---|---|---|---|---|"]
    failed = 0
    minutes = {}
    for bench in BENCHES:
        for corner in names:
            if (corner, bench) not in results:
                continue
            rows, spent = results[(corner, bench)]
            minutes[bench] = minutes.get(bench, 0.0) + spent
            for block, name, figure_name, value, limit, ok in rows:
                failed += ok is False
                result = "printed" if ok is None else "pass" if ok else "FAIL"
                lines.append(f"| {block} | {name} | {corner} | {figure_name} | {value:.4g} | {limit} | {result} |")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (usage.ru_utime + usage.ru_stime) / 60
    lines += ["", "Crossings: " + ", ".join(f"{name} ({describe(name)})" for name in names) + ".",
              netlist_note(),
              "Wall minutes per bench (all crossings): " + ", ".join(f"{name} {value:.1f}" for name, value in minutes.items())
              + f". CPU minutes of all ngspice runs: {cpu:.1f}."]

    table = "\n".join(lines) + "\n"
    out.mkdir(parents=True, exist_ok=True)
    (out / "crossings.md").write_text(table)
    print(table, end="")
    return 1 if failed else 0


def netlist_note():
    if CORE is None:
        return "Schematic netlists, vm_core without its route estimates, reltol 1e-4."
    shown = CORE.relative_to(ROOT) if CORE.is_relative_to(ROOT) else CORE
    return f"Schematic netlists but vm_core, extracted ({shown}), reltol 1e-4."


def describe(name):
    corner = corners.find(name)
    return f"{corner.process}, {corner.vdd} V, {corner.temp} C, R {corner.res}, C {corner.cap}"


if __name__ == "__main__":
    sys.exit(main())
