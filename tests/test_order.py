import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import constellation_order  # noqa: E402


def test_bits_change_half_a_state_before_their_strobe():
    lines = constellation_order.code_sources([0x07, 0x27, 0x20], 20e-9, 4e-9, 50e-12, 1.8).split("\n")
    sources = {line.split()[0]: line for line in lines}
    assert sources["Vcode5"] == "Vcode5 code5 0 pwl(0 0.0 2.2e-08 0.0 2.205e-08 1.8)"
    assert sources["Vcode0"] == "Vcode0 code0 0 pwl(0 1.8 2.6e-08 1.8 2.605e-08 0.0)"
    assert sources["Vcode7"] == "Vcode7 code7 0 0.0"


def test_every_bit_gets_a_source():
    lines = constellation_order.code_sources([0xFF, 0x00], 0, 1e-9, 1e-11, 1.0).split("\n")
    assert [line.split()[0] for line in lines] == [f"Vcode{bit}" for bit in range(7, -1, -1)]
    assert all("pwl(0 1.0 5e-10 1.0 5.1e-10 0.0)" in line for line in lines)


def test_deck_loads_codes_in_normal_mode():
    text = constellation_order.deck([0x07, 0x27], 1.8)
    assert "Vmode0 test_mode0 0 0" in text
    assert text.count("Vmode0") == 1
    assert text.count("Vcode5") == 1
