import sys
from itertools import product
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import crossings  # noqa: E402
from flock import corners  # noqa: E402


# CORNER LIST

def test_skewed_processes_at_every_extreme():
    found = {(corner.process, corner.vdd, corner.temp) for corner in corners.CROSSINGS.values()}
    for process, vdd, temp in product(("sf", "fs"), (1.62, 1.98), (-40, 125)):
        assert (process, vdd, temp) in found


def test_named_crossings():
    assert corners.find("ss_cold_rlow") == corners.Corner("ss_cold_rlow", "ss", 1.62, -40, "low", "low")
    assert corners.find("ff_hot_rhigh") == corners.Corner("ff_hot_rhigh", "ff", 1.98, 125, "high", "high")
    assert corners.CROSSINGS["ss_cold"] is corners.CORNERS["ss_cold"]
    assert corners.CROSSINGS["ff_hot_low"] is corners.STRESS["ff_hot_low"]
    for name, corner in corners.CROSSINGS.items():
        assert corner.name == name
        assert 1.62 <= corner.vdd <= 1.98 and -40 <= corner.temp <= 125


def test_headers_name_kit_files(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    text = corners.header("fs_high_cold")
    assert "parameters_fet_fs.spice" in text and "corners/fs.spice" in text
    assert ".temp -40" in text and ".param vdd=1.98" in text
    assert "res_typical__cap_typical.spice" in text


# FIGURES

def test_figure_read_from_log():
    assert crossings.figure("start_ns = 158.2\n", "start_ns", "run") == pytest.approx(158.2)


def test_missing_figure_fails():
    with pytest.raises(crossings.CrossingError, match="printed no start_ns"):
        crossings.figure("start_ns = nan\n", "start_ns", "run")


def test_limits_from_the_locked_file():
    bars = crossings.limits()
    assert bars["s11"]["max"] == -8 and bars["bias_startup"]["max"] == 1000


# NETLISTS

def test_extracted_core_replaces_its_schematic(monkeypatch, tmp_path):
    extracted = tmp_path / "vm_core.spice"
    monkeypatch.setattr(crossings, "CORE", extracted)
    text = crossings.block_cells(*crossings.ELEMENT)
    assert f".include {extracted}\n" in text
    assert str(ROOT / "ip" / "vm_core.sp") not in text
    assert text.count(".include") == len(crossings.ELEMENT)


def test_schematics_without_a_core(monkeypatch):
    monkeypatch.setattr(crossings, "CORE", None)
    text = crossings.block_cells("cg_lna", "vm_core")
    assert text == f".include {ROOT / 'ip' / 'cg_lna.sp'}\n.include {ROOT / 'ip' / 'vm_core.sp'}\n"
