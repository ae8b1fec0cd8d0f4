import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import rf  # noqa: E402
from flock import post  # noqa: E402
from flock.measure import MeasurementError  # noqa: E402

BENCH = Path(__file__).resolve().parent.parent / "bench" / "rf.py"
STEP = 20e-12


def write_table(path, names, columns):
    lines = [" ".join(["time"] + names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def grid(start, stop):
    """Samples of a common 20 ps grid inside [start, stop), so that segments never share a time."""
    first, last = math.ceil(start / STEP - 1e-6), math.ceil(stop / STEP - 1e-6)
    return np.arange(first, last) * STEP


def reflection_db(impedance):
    return 20 * math.log10(abs((impedance - 50) / (impedance + 50)))


# S11 FILES

def s11_file(path, impedances, cycles=8, emf=0.02):
    """Port voltage and source current of a 50 ohm source into a known impedance, one segment per frequency."""
    times, marks, volts, currents = [], [], [], []
    start = 0.0
    for frequency, impedance in impedances:
        stop = start + cycles / frequency
        t = grid(start, stop)
        phase = 2 * np.pi * frequency * (t - start)
        port = emf / (impedance + 50)
        volts.append(np.abs(port * impedance) * np.sin(phase + np.angle(port * impedance)))
        currents.append(-np.abs(port) * np.sin(phase + np.angle(port)))
        marks.append(np.full(len(t), frequency / 1e9))
        times.append(t)
        start = stop
    columns = [np.concatenate(times), np.concatenate(marks), np.concatenate(volts), np.concatenate(currents)]
    return write_table(path, ["v(f_rf)", "v(rf_in)", "i(brf)"], columns)


BAND = [(400e6, 30 + 12j), (600e6, 75 - 5j), (800e6, 50 - 25j)]


def test_s11_of_known_impedances(tmp_path):
    figures = rf.s11(s11_file(tmp_path / "s11.dat", BAND))
    for frequency, impedance in BAND:
        assert figures[f"s11_{round(frequency / 1e6)}_db"] == pytest.approx(reflection_db(impedance), abs=0.01)


def test_s11_worst_is_picked_in_both_orders(tmp_path):
    worst = max(reflection_db(impedance) for _, impedance in BAND)
    forward = rf.s11(s11_file(tmp_path / "forward.dat", BAND))
    backward = rf.s11(s11_file(tmp_path / "backward.dat", BAND[::-1]))
    assert forward["s11_max_db"] == pytest.approx(worst, abs=0.01)
    assert backward["s11_max_db"] == pytest.approx(worst, abs=0.01)


def test_s11_current_sign(tmp_path):
    # A matched port reads near minus infinity, so a swapped current sign would read near 0 dB.
    figures = rf.s11(s11_file(tmp_path / "s11.dat", [(600e6, 40 + 0j)]))
    assert figures["s11_600_db"] == pytest.approx(reflection_db(40), abs=0.01)
    assert figures["s11_600_db"] < -19


def test_s11_short_segment_fails(tmp_path):
    with pytest.raises(MeasurementError):
        rf.s11(s11_file(tmp_path / "s11.dat", BAND, cycles=3))


# P1DB FILES

def gain_curve(pin):
    """6 dB up to -9 dBm, then 0.5 dB less for every dB, so the gain is 1 dB down at exactly -7 dBm."""
    return 6.0 - 0.5 * max(0.0, pin + 9)


def p1db_file(path, powers, offset=0.0, flo=600e6, phase_deg=30, hold=6, start_excess=0.0, settle_cycles=0.5):
    """Output vector of a known gain curve, a ripple at the LO and a constant offset, held as in the deck.
    Each hold starts from the vector of the one before (the first from the offset and start_excess) and
    settles to its own with a time constant of settle_cycles LO cycles, so that a window away from the end
    of a hold reads wrong. The LO period goes in p1db_timing.txt beside the data."""
    holds = [(rf.OFF_DBM - 100, 24), (powers[0], 10)] + [(pin, hold) for pin in powers[1:]]
    times, marks, out_i, out_q = [], [], [], []
    start, previous = 0.0, offset + start_excess
    for pin, cycles in holds:
        stop = start + cycles / flo
        t = grid(start, stop)
        amplitude = 0.0 if pin < rf.OFF_DBM else 10 ** (gain_curve(pin) / 20) * rf.emf_volts(pin)
        vector = amplitude * np.exp(1j * math.radians(phase_deg)) + offset
        settling = vector + (previous - vector) * np.exp(-(t - start) * flo / settle_cycles)
        ripple = 0.3 * amplitude * np.sin(2 * np.pi * flo * t)
        out_i.append(settling.real + ripple)
        out_q.append(settling.imag - ripple)
        marks.append(np.full(len(t), pin))
        times.append(t)
        start, previous = stop, vector
    (path.parent / "p1db_timing.txt").write_text(f"tlo = {1 / flo:.6g}\n")
    columns = [np.concatenate(times), np.concatenate(marks), np.concatenate(out_i), np.concatenate(out_q)]
    return write_table(path, ["v(pin_dbm)", "out_i", "out_q"], columns)


def p1db_run(path):
    return rf.p1db(path, path.parent / "p1db_timing.txt")


SWEEP = [-30, -28, -26, -22, -18] + list(range(-16, 5, 2))


def test_emf_of_available_power():
    assert rf.emf_volts(-30) == pytest.approx(0.02, rel=1e-9)
    assert rf.emf_volts(0) == pytest.approx(math.sqrt(0.4), rel=1e-9)


def test_p1db_of_known_curve(tmp_path):
    figures, table = p1db_run(p1db_file(tmp_path / "p1db.dat", SWEEP))
    assert figures["p1db_dbm"] == pytest.approx(-7.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(6.0, abs=0.01)
    assert [row[0] for row in table] == SWEEP


def test_p1db_removes_offset(tmp_path):
    offset = 2e-3 - 1e-3j
    figures, _ = p1db_run(p1db_file(tmp_path / "p1db.dat", SWEEP, offset=offset))
    assert figures["p1db_dbm"] == pytest.approx(-7.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(6.0, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(abs(offset) * 1e3, rel=1e-3)


def test_p1db_without_compression_fails(tmp_path):
    with pytest.raises(MeasurementError):
        p1db_run(p1db_file(tmp_path / "p1db.dat", list(range(-30, -9, 2))))


def test_p1db_without_off_hold_fails(tmp_path):
    path = p1db_file(tmp_path / "p1db.dat", SWEEP)
    lines = path.read_text().split("\n")
    kept = [lines[0]] + [line for line in lines[1:] if line and float(line.split()[1]) > rf.OFF_DBM]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasurementError):
        p1db_run(path)


def test_p1db_unsettled_offset_fails(tmp_path):
    # 10 mV that decays over eight LO cycles still moves 0.16% of the -30 dBm output in the last one.
    with pytest.raises(MeasurementError):
        p1db_run(p1db_file(tmp_path / "p1db.dat", SWEEP, start_excess=0.01, settle_cycles=8))


def test_p1db_settled_offset_passes(tmp_path):
    figures, _ = p1db_run(p1db_file(tmp_path / "p1db.dat", SWEEP, offset=2e-3, start_excess=0.01))
    assert figures["p1db_dbm"] == pytest.approx(-7.0, abs=0.01)


def test_p1db_short_hold_fails(tmp_path):
    with pytest.raises(MeasurementError):
        p1db_run(p1db_file(tmp_path / "p1db.dat", SWEEP, hold=rf.MIN_HOLD_CYCLES - 1))


def test_p1db_windows_follow_lo_period(tmp_path):
    # At 300 MHz a window of one 600 MHz cycle would take half a ripple cycle.
    figures, _ = p1db_run(p1db_file(tmp_path / "p1db.dat", SWEEP, flo=300e6))
    assert figures["p1db_dbm"] == pytest.approx(-7.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("text", ["", "tlo = 1.7e-09\ntlo = 1.7e-09\n", "tstep = 1.7e-09\n", "tlo = fast\n",
                                  "tlo = -1.7e-09\n", "tlo = nan\n", "tlo = \n", "flo = 8e8\n",
                                  "tlo = 1e-9\ntlo = 2e-9\n", "tlo = -1e-9\n", "tlo = x\n"])
def test_lo_period_garbled_fails(tmp_path, text):
    path = tmp_path / "p1db_timing.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        post.lo_period(path)


def test_lo_period_of_deck_line(tmp_path):
    path = tmp_path / "p1db_timing.txt"
    path.write_text("tlo = 1.66667e-09\n")
    assert post.lo_period(path) == pytest.approx(1 / 600e6, rel=1e-5)


def test_lo_period_of_band_deck_line(tmp_path):
    path = tmp_path / "band_timing.txt"
    path.write_text("tlo = 1.25e-09\n")
    assert post.lo_period(path) == pytest.approx(1.25e-9)


def test_lo_period_file_missing(tmp_path):
    with pytest.raises(OSError):
        post.lo_period(tmp_path / "band_timing.txt")


# GARBLED INPUT

@pytest.mark.parametrize("garble", ["missing", "empty", "header", "column", "ragged", "text", "nan", "short"])
def test_garbled_file_fails(tmp_path, garble):
    path = s11_file(tmp_path / "s11.dat", BAND)
    lines = path.read_text().split("\n")
    if garble == "missing":
        path.unlink()
    elif garble == "empty":
        path.write_text("")
    elif garble == "header":
        path.write_text("\n".join(["freq v(f_rf) v(rf_in) i(brf)"] + lines[1:]))
    elif garble == "column":
        path.write_text("\n".join([lines[0].replace("i(brf)", "i(vrf)")] + lines[1:]))
    elif garble == "ragged":
        lines[100] = " ".join(lines[100].split()[:3])
        path.write_text("\n".join(lines))
    elif garble == "text":
        lines[100] = lines[100].replace("e", "x", 1)
        path.write_text("\n".join(lines))
    elif garble == "nan":
        words = lines[100].split()
        lines[100] = " ".join(words[:2] + ["nan"] + words[3:])
        path.write_text("\n".join(lines))
    elif garble == "short":
        path.write_text("\n".join(lines[:5]))
    with pytest.raises((MeasurementError, OSError)):
        rf.s11(path)


@pytest.mark.parametrize("bench", ["s11", "p1db"])
def test_command_fails_on_missing_file(tmp_path, bench):
    done = subprocess.run([sys.executable, str(BENCH), bench, "absent.dat"], cwd=tmp_path, capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_p1db_command_fails_without_timing(tmp_path):
    p1db_file(tmp_path / "p1db.dat", SWEEP)
    (tmp_path / "p1db_timing.txt").unlink()
    done = subprocess.run([sys.executable, str(BENCH), "p1db", "p1db.dat"], cwd=tmp_path, capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_p1db_command_writes_steps(tmp_path):
    p1db_file(tmp_path / "p1db.dat", SWEEP)
    done = subprocess.run([sys.executable, str(BENCH), "p1db", "p1db.dat"], cwd=tmp_path, capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(printed["p1db_dbm"]) == pytest.approx(-7.0, abs=0.01)
    lines = (tmp_path / "p1db_steps.csv").read_text().split()
    assert lines[0] == "pin_dbm,i_mv,q_mv,gain_db"
    assert [float(line.split(",")[0]) for line in lines[1:]] == SWEEP


def test_command_prints_figures(tmp_path):
    s11_file(tmp_path / "s11.dat", BAND)
    done = subprocess.run([sys.executable, str(BENCH), "s11", "s11.dat"], cwd=tmp_path, capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(printed["s11_max_db"]) == pytest.approx(reflection_db(30 + 12j), abs=0.01)
    assert set(printed) == {"s11_max_db", "s11_400_db", "s11_600_db", "s11_800_db"}
