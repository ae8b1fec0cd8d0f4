import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import cpu_table  # noqa: E402


def write(folder, path, text):
    log = folder.joinpath(*path.split("/"))
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)


def test_groups_by_bench_and_fault(tmp_path):
    write(tmp_path, "spec/constellation/tt/run.log", "x = 1\nCPU time of the simulation: 120.0 s\n")
    write(tmp_path, "spec/constellation/ff_hot/run.log", "CPU time of the simulation: 360.0 s\n")
    write(tmp_path, "spec/model_agree/tt/run.log", "CPU time of the simulations: 300.0 s\n")
    write(tmp_path, "spec/model_agree/tt/element/run.log", "CPU time of the simulation: 200.0 s\n")
    write(tmp_path, "faults/mixer_slip/spec/model/ss_cold/run.log", "CPU time of the simulations: 60.0 s\n")
    write(tmp_path, "spec/power/tt/run.log", "no report here\n")
    found = {group: [] for group, _, _ in cpu_table.runs(tmp_path)}
    for group, _, seconds in cpu_table.runs(tmp_path):
        found[group].append(seconds)
    assert found == {"constellation": [360.0, 120.0], "model_agree": [300.0], "fault mixer_slip": [60.0]}
    text = cpu_table.table([tmp_path])
    assert "| constellation | 2 | 6.0 (ff_hot) | 8.0 |" in text
    assert "| model_agree | 1 | 5.0 (tt) | 5.0 |" in text
    assert text.endswith("| Sum | | | 14.0 |")


def test_nothing_reported_fails(tmp_path):
    write(tmp_path, "spec/power/tt/run.log", "power_mw = 22.6\n")
    with pytest.raises(ValueError):
        cpu_table.table([tmp_path])


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cpu_table.table([tmp_path / "absent"])
