import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import frontend_common as common  # noqa: E402


def test_columns_in_order(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    time, wave = common.columns(path, ["a", "b"])
    assert time == [0, 1e-9]
    assert wave["a"] == [1, 3]
    assert wave["b"] == [2, 4]


@pytest.mark.parametrize("text", ["0 1 0\n", "", "0 1 x 2\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises((common.CheckError, common.spice.SimulationError, ValueError)):
        common.columns(path, ["a", "b"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        common.columns(tmp_path / "missing.txt", ["a"])
