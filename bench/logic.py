#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flock import plan  # noqa: E402

SOURCES = [ROOT / "bench" / "logic_tb.sv", ROOT / "model" / "element.sv", ROOT / "rtl" / "ctrl.sv"]
TOP = "logic_tb"
SUMMARY = ("checks", "failures", "reset_unknowns")

# Icarus compiles a construct it does not support with only a 'sorry' message, so such a message fails
# the run. The one below is allowed because it only widens the sensitivity of an always_comb block.
HARMLESS_SORRY = "constant selects in always_* processes are not fully supported"


class BenchError(Exception):
    pass


# TABLES

def control_word(code):
    wa, wb, sa, sb = plan.decode(code)
    return wa << 5 | wb << 2 | sa << 1 | sb


def write_tables(folder):
    """Decoder word, list codes, and ideal phase (degrees) and gain (dB) of every code, as the bench reads them."""
    tables = {
        "decode": folder / "decode.mem",
        "list": folder / "list.mem",
        "ideal": folder / "ideal.txt",
    }
    tables["decode"].write_text("".join(f"{control_word(code):02x}\n" for code in range(256)))
    tables["list"].write_text("".join(f"{code:02x}\n" for code in plan.characterisation_list()))
    lines = []
    for code in range(256):
        output = plan.ideal_output(code)
        lines.append(f"{math.degrees(cmath.phase(output)):.9f} {20 * math.log10(abs(output)):.9f}\n")
    tables["ideal"].write_text("".join(lines))
    return tables


# RUN

def run(command, folder, name):
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}:\n{log}")
    return log


def summary(log):
    figures = {}
    for name in SUMMARY:
        found = re.findall(rf"^{name} = (\d+)$", log, re.M)
        if len(found) != 1:
            raise BenchError(f"{len(found)} lines '{name} = N' in the bench log, expected one:\n{log}")
        figures[name] = int(found[0])
    if figures["checks"] == 0:
        raise BenchError("the bench made no check")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "logic"),
                        help="run folder when not run by signoff")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    tables = write_tables(folder)
    binary = folder / TOP

    compiled = run(["iverilog", "-g2012", "-s", TOP, "-o", str(binary), *map(str, SOURCES)], folder, "compile")
    unsupported = [line for line in compiled.splitlines() if "sorry" in line and HARMLESS_SORRY not in line]
    if unsupported:
        raise BenchError("iverilog left out part of the bench:\n" + "\n".join(unsupported))

    log = run(["vvp", "-n", str(binary), *(f"+{name}={path}" for name, path in tables.items())], folder, "bench")
    figures = summary(log)

    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the simulations: {usage.ru_utime + usage.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
