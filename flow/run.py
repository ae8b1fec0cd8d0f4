#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "ctrl" / "config.mk"
SDC = ROOT / "flow" / "ctrl" / "constraint.sdc"
PLATFORM = "sky130hd"
DESIGN = "ctrl"
VARIANT = "base"
THREADS = 2

STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3 -fields {{slew cap fanout}}
report_checks -path_delay min -digits 3 -fields {{slew cap fanout}}
"""


class FlowError(Exception):
    pass


# REPORT PARSING
def count_drc_markers(text):
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def last_count(pattern, text, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise FlowError(f"no {what} in the detailed routing log")
    return int(counts[-1])


def route_log_counts(text):
    routing = last_count(r"DRT-0199\]\s+Number of violations = (\d+)\.", text, "violation count")
    antenna = last_count(r"ANT-0002\]\s+Found (\d+) net violations", text, "antenna count")
    return routing, antenna


def worst_slacks(text):
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one worst {kind} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst {kind} slack reads {found[0]!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"worst {kind} slack reads {found[0]!r}, so no path was timed")
        slacks[kind] = value
    return slacks["max"], slacks["min"]


def setup_warnings(text):
    match = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError("check_setup markers missing from the timing log")
    return [line for line in match.group(1).splitlines() if line.strip()]


# FLOW
def make_command(work, *targets):
    return ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={THREADS}", *targets]


# Drop the flags of a calling make, so that neither its jobs nor its command-line variables reach the flow.
def flow_environment():
    return {key: value for key, value in os.environ.items()
            if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}


def flow_variables(work, names):
    result = subprocess.run(make_command(work, *[f"print-{name}" for name in names]) + ["-s"],
                            capture_output=True, text=True, env=flow_environment())
    if result.returncode:
        raise FlowError(f"make print failed: {result.stderr.strip()}")
    values = dict(line.split(": ", 1) for line in result.stdout.splitlines() if ": " in line)
    missing = [name for name in names if not values.get(name, "").strip()]
    if missing:
        raise FlowError(f"the flow does not set {' '.join(missing)}")
    return {name: values[name].strip() for name in names}


def run_flow(work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN / VARIANT, ignore_errors=True)
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(make_command(work, "finish"), stdout=log, stderr=subprocess.STDOUT,
                                env=flow_environment())
    if result.returncode:
        raise FlowError(f"the flow failed (exit {result.returncode}), see {work / 'flow.log'}")


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


# TIMING
def time_corner(work, corner, liberty, results):
    script = work / f"sta_{corner}.tcl"
    log = work / f"sta_{corner}.log"
    script.write_text(STA_SCRIPT.format(liberty=liberty, odb=results / "6_final.odb", sdc=SDC,
                                        spef=results / "6_final.spef"))
    openroad = shutil.which("openroad")
    if not openroad:
        raise FlowError("openroad is not on the path")
    result = subprocess.run([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                            capture_output=True, text=True, cwd=work)
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise FlowError(f"timing at {corner} failed (exit {result.returncode}), see {log}")
    warnings = setup_warnings(result.stdout)
    if warnings:
        raise FlowError(f"check_setup at {corner}: " + "; ".join(warnings))
    return worst_slacks(result.stdout)


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    variables = flow_variables(work, ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"])
    corners = variables["CORNERS"].split()
    variables.update(flow_variables(work, [f"{corner.upper()}_LIB_FILES" for corner in corners]))
    run_flow(work)
    results = Path(variables["RESULTS_DIR"])

    # Routing
    markers = count_drc_markers(read_report(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt"))
    routing, antenna = route_log_counts(read_report(Path(variables["LOG_DIR"]) / "5_2_route.log"))
    if markers != routing:
        raise FlowError(f"the routing report holds {markers} markers and its log counts {routing}")
    print(f"drc_violations = {markers}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {markers + antenna}")

    # Slack at each corner
    setup, hold = {}, {}
    for corner in corners:
        liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"expected one Liberty file at {corner}, got {len(liberty)}")
        setup[corner], hold[corner] = time_corner(work, corner, liberty[0], results)
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the flow: {usage.ru_utime + usage.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
