import cmath
import math

import pytest

from flock import plan


# DECODER

@pytest.mark.parametrize("code, bits", [
    (0x07, (7, 0, 1, 1)),   # q 0, k 0, a 7
    (0x4C, (0, 4, 0, 1)),   # q 1, k 1, a 4: j 0
    (0xE3, (2, 1, 1, 0)),   # q 3, k 4, a 3: j 2
    (0xB6, (1, 5, 0, 0)),   # q 2, k 6, a 6: j 5
    (0x3F, (0, 7, 1, 1)),   # q 0, k 7, a 7
    (0x78, (0, 0, 0, 1)),   # q 1, k 7, a 0
])
def test_decode_by_hand(code, bits):
    assert plan.decode(code) == bits


def test_banks_add_up_to_the_amplitude():
    for code in range(256):
        sine, cosine = plan.banks(code)
        assert 0 <= sine <= code & 7 and sine + cosine == code & 7


def test_full_amplitude_banks_follow_the_step():
    for phase in range(32):
        assert plan.banks(plan.code_of(phase, 7)) == (phase & 7, 7 - (phase & 7))


def test_signs_by_quadrant():
    assert [plan.decode(plan.code_of(8 * q, 7))[2:] for q in range(4)] == [(1, 1), (0, 1), (0, 0), (1, 0)]


@pytest.mark.parametrize("code", [-1, 256, 3.0])
def test_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        plan.decode(code)


# BANK TRANSFER AND TARGETS

def test_bank_fraction():
    assert plan.fraction(0) == pytest.approx(1 / 13)
    assert plan.fraction(7) == pytest.approx(15 / 27)
    assert plan.transfer(7) == pytest.approx(7 / 4 * 15 / 27)
    with pytest.raises(ValueError):
        plan.fraction(8)


def test_targets():
    assert plan.target_phase_deg(0x07) == 5.625
    assert plan.target_phase_deg(plan.code_of(31, 7)) == 270 + 7.5 * 11.25
    assert plan.target_phase_deg(plan.code_of(9, 7)) == 90 + 1.5 * 11.25
    with pytest.raises(ValueError):
        plan.target_phase_deg(0x06)


def test_ideal_output_turns_with_the_quadrant():
    for step in range(8):
        for amplitude in range(8):
            base = plan.ideal_output(plan.code_of(step, amplitude))
            for quadrant in range(4):
                code = plan.code_of(8 * quadrant + step, amplitude)
                assert plan.ideal_output(code) == pytest.approx(base * 1j ** quadrant)
                assert abs(plan.ideal_output(code)) == pytest.approx(plan.ideal_amplitude(code))


def test_approximation_error_over_the_full_amplitude_states():
    codes = [plan.code_of(phase, 7) for phase in range(32)]
    errors = [math.degrees(cmath.phase(plan.ideal_output(c))) - plan.target_phase_deg(c) for c in codes]
    errors = [(e + 180) % 360 - 180 for e in errors]
    mean = sum(errors) / len(errors)
    rms = math.sqrt(sum((e - mean) ** 2 for e in errors) / len(errors))
    assert rms == pytest.approx(3.0, abs=0.05)
    assert max(abs(e - mean) for e in errors) < 5.625


def test_amplitude_steps_rise():
    steps = [plan.ideal_amplitude(plan.code_of(4, a)) for a in range(8)]
    assert all(later > earlier for earlier, later in zip(steps, steps[1:]))
    assert steps[0] == pytest.approx(7 / 4 * math.sqrt(2) / 13)
    assert steps[-1] == pytest.approx(7 / 4 * math.hypot(plan.fraction(4), plan.fraction(3)))


# STATE LISTS

def test_characterisation_list():
    codes = plan.characterisation_list()
    assert len(codes) == 64
    repeated = sorted(code for code in set(codes) if codes.count(code) > 1)
    assert repeated == [plan.code_of(8 * q + 4, 7) for q in range(4)]
    assert codes[:3] == [0x07, 0x0F, 0x17] and codes[31] == 0xFF
    assert codes[32:40] == list(range(0x20, 0x28))
    assert codes[40] == (12 << 3) and codes[63] == (28 << 3) + 7
    assert plan.characterisation_roles() == ["phase"] * 32 + ["gain"] * 32


def test_band_list():
    codes = plan.band_list()
    assert codes == [0x07, 0x27, 0x47, 0x67, 0x87, 0xA7, 0xC7, 0xE7] + list(range(0x20, 0x28))
    assert plan.band_roles() == ["phase"] * 8 + ["gain"] * 8
