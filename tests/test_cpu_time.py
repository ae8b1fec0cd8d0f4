import re
import resource
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import cpu_time  # noqa: E402

DECK = f"""cpu time
V1 a 0 sin(0 1 1g)
R1 a b 1k
C1 b 0 1p
.tran 1p 400n
.control
run
shell python3 {ROOT / "tools" / "cpu_time.py"}
.endc
.end
"""


def test_reports_the_simulation_it_runs_under(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset norefvalue\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    found = re.findall(r"CPU time of the simulation: ([0-9.]+) s", done.stdout)
    assert len(found) == 1, done.stdout[-2000:]
    assert spent > 0.5
    assert 0.5 * spent <= float(found[0]) <= spent + 0.05


def test_fails_outside_ngspice():
    with pytest.raises(LookupError):
        cpu_time.ngspice_ancestor()
