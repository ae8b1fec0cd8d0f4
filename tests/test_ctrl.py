import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from flock import plan, spice

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "ctrl.sv"]
BENCH_CHECKS = 1454
LOGIC_FILES = ["bench/logic.py", "bench/logic_tb.sv", "model/element.sv", "rtl/ctrl.sv", "flock/__init__.py",
               "flock/plan.py"]
COSIM = ROOT / "build" / "rtl" / "ctrl_cosim"


def word(code):
    wa, wb, sa, sb = plan.decode(code)
    return wa << 5 | wb << 2 | sa << 1 | sb


def run(command, **options):
    done = subprocess.run(command, capture_output=True, text=True, **options)
    assert done.returncode == 0, f"{command[0]} failed:\n{done.stdout}{done.stderr}"
    return done.stdout + done.stderr


# LOGIC BENCH

def run_bench(root, folder):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    return run(["python3", str(root / "bench" / "logic.py"), str(folder)], env=environment)


@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    return run_bench(ROOT, tmp_path_factory.mktemp("logic"))


def count(log, name):
    found = re.findall(rf"^{name} = (\d+)$", log, re.M)
    assert len(found) == 1, f"no single '{name}' line in the bench log:\n{log}"
    return int(found[0])


def test_bench_runs_every_check(bench_log):
    assert count(bench_log, "checks") == BENCH_CHECKS


def test_bench_has_no_failure(bench_log):
    assert "FAIL" not in bench_log, bench_log
    assert count(bench_log, "failures") == 0


def test_reset_leaves_no_unknown_output(bench_log):
    assert count(bench_log, "reset_unknowns") == 0


def test_bench_catches_the_quadrant_sign_fault(tmp_path):
    copy = tmp_path / "project"
    for name in LOGIC_FILES:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, copy / name)
    run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "ctrl_quadrant_sign.patch")], cwd=copy)
    log = run_bench(copy, tmp_path / "run")
    assert count(log, "failures") > 0
    assert count(log, "checks") == BENCH_CHECKS


def test_reset_word():
    assert word(0x07) == 0b111_000_1_1


# CO-SIMULATION IN NGSPICE

def cosim_body(deck):
    """Deck body for flock.spice.run with the d_cosim lines inlined and $ROOT set to this checkout."""
    include = (ROOT / "bench" / "ctrl_cosim.inc").read_text()
    lines = deck.read_text().splitlines()[1:]
    body = "\n".join(include if line.strip() == ".include $ROOT/bench/ctrl_cosim.inc" else line
                     for line in lines if line.strip().lower() != ".end")
    return body.replace("$ROOT", str(ROOT))


def test_cosim_check_deck():
    COSIM.parent.mkdir(parents=True, exist_ok=True)
    run(["iverilog", "-g2012", "-o", str(COSIM), str(ROOT / "rtl" / "ctrl_cosim.sv"), *map(str, RTL)])
    folder = Path(os.environ.get("FLOCK_RUN_DIR", ROOT / "build" / "tests")) / "ctrl_cosim_check"
    log = spice.run(cosim_body(ROOT / "bench" / "ctrl_cosim_check.sp"), folder, "tt")
    found = spice.values(log)

    codes = {"reset": 0x07, "1": 0x4C, "2": 0xE3, "3": 0x00, "4": 0x01, "5": 0x07, "6": 0x0F, "7": 0x17, "8": 0xB6}
    for name, code in codes.items():
        assert found[f"ctrl_word_{name}"] == word(code), f"state {name}, code 0x{code:02X}"
    assert 0.01 < found["ctrl_delay_ns"] < 0.5
