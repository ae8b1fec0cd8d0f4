import math
import os
import re
import subprocess
from pathlib import Path

from flock import corners

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set xtrtol=5
"""

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Unable to open input file|^Undefined parameter", re.M)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)(?:\s|$)", re.M)


class SimulationError(RuntimeError):
    pass


def cells(*names, netlists=None):
    """Include lines for blocks of ip/, by name; netlists maps a name to another netlist of that block,
    such as an extracted one."""
    netlists = netlists or {}
    return "".join(f".include {netlists.get(name, ROOT / 'ip' / (name + '.sp'))}\n" for name in names)


def inline(deck, params=None):
    """A bench deck as a body for run(): title and .end dropped, .include lines of the project inlined,
    $ROOT set to this checkout, and .param lines overridden by params (name: value)."""
    params = dict(params or {})
    lines = []
    for line in Path(deck).read_text().split("\n")[1:]:
        words = line.split()
        if words[:1] == [".include"] and not words[1].startswith("/"):
            lines.append(inline_file(ROOT / words[1].replace("$ROOT/", "")))
            continue
        if words and words[0].lower() == ".end":
            continue
        if words[:1] == [".param"] and "=" in line:
            name = line.split()[1].split("=")[0]
            if name in params:
                line = f".param {name}={params.pop(name)}"
        lines.append(line)
    if params:
        raise SimulationError(f"{deck} has no .param {', '.join(params)}")
    return "\n".join(lines).replace("$ROOT", str(ROOT))


def inline_file(path):
    """An included file, with its own includes inlined."""
    lines = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if words[:1] == [".include"] and not words[1].startswith("/"):
            lines.append(inline_file(ROOT / words[1].replace("$ROOT/", "")))
        else:
            lines.append(line)
    return "\n".join(lines).replace("$ROOT", str(ROOT))


def run(body, folder, corner="tt", seed=None, options="reltol=1e-4"):
    """Run one deck body at a corner in its own folder; return the log text. Any ngspice error raises."""
    folder = Path(folder)
    return run_deck(f"* {folder.name}\n{corners.header(corner, seed)}.option {options}\n{body}\n.end\n", folder)


def run_deck(text, folder):
    """Run a whole deck in its own folder on one thread; return the log text. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "run.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    found = _ERROR.findall(log)
    if done.returncode != 0 or found:
        raise SimulationError(f"ngspice failed in {folder} (exit {done.returncode}); see run.log")
    return log


def values(log):
    """The last 'name = number' of every name printed in a log."""
    found = {}
    for name, text in _VALUE.findall(log):
        found[name.lower()] = float(text)
    return {name: value for name, value in found.items() if not math.isnan(value)}


def read_table(path):
    """Columns of a wrdata file: a list of float rows."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        if line.strip():
            rows.append([float(word) for word in line.split()])
    if not rows:
        raise SimulationError(f"{path} holds no data")
    return rows
