import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flock import measure, post  # noqa: E402

SOURCE_OHM = 50.0
OFF_DBM = -100.0  # a marker below this is the RF-off hold
MEASURE_CYCLES = 4  # whole RF cycles that end each frequency segment
AVERAGE_CYCLES = 1  # whole LO cycles that end each power hold
MIN_HOLD_CYCLES = 6
MIN_STEPS = 5
OFFSET_DRIFT = 5e-4  # largest change of the offset over the last LO cycle of its hold, against the least output


def segments(t, marker, digits):
    """(value, first time, last time) of each run of equal marker values."""
    rounded = np.round(marker, digits)
    change = np.nonzero(np.diff(rounded))[0]
    starts = np.concatenate([[0], change + 1])
    stops = np.concatenate([change, [len(t) - 1]])
    return [(float(rounded[start]), float(t[start]), float(t[stop])) for start, stop in zip(starts, stops)]


# S11

def s11_figures(t, frequency_ghz, v_port, i_source):
    """Reflection per frequency segment from the last whole cycles of the segment.

    i_source is the current of the RF source as ngspice reports it, which flows out of the port.
    """
    found = {}
    for value, start, stop in segments(t, frequency_ghz, 6):
        frequency = value * 1e9
        if frequency <= 0:
            raise measure.MeasurementError(f"segment at {start:.3e} s has frequency {value} GHz")
        begin = stop - MEASURE_CYCLES / frequency
        if begin < start:
            raise measure.MeasurementError(f"segment of {value} GHz is shorter than {MEASURE_CYCLES} cycles")
        name = f"s11_{round(frequency / 1e6)}_db"
        if name in found:
            raise measure.MeasurementError(f"frequency {value} GHz appears in two segments")
        v = measure.phasor(t, v_port, frequency, begin, MEASURE_CYCLES)
        i = -measure.phasor(t, i_source, frequency, begin, MEASURE_CYCLES)
        found[name] = measure.s11_db(v, i, SOURCE_OHM)
    if not found:
        raise measure.MeasurementError("no frequency segment")
    return {"s11_max_db": max(found.values()), **found}


def s11(path):
    t, (frequency_ghz, v_port, i_source) = post.read_columns(path, ["v(f_rf)", "v(rf_in)", "i(brf)"])
    return s11_figures(t, frequency_ghz, v_port, i_source)


# P1DB

def emf_volts(pin_dbm):
    """Open-circuit peak of a source that makes pin_dbm available into its own impedance."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (pin_dbm / 10))


def p1db_steps(t, pin_marker, out_i, out_q, period):
    """Input power, output vector and gain of every held power step, offset removed."""
    steps = segments(t, pin_marker, 3)
    off = [step for step in steps if step[0] < OFF_DBM]
    if len(off) != 1:
        raise measure.MeasurementError(f"expected one RF-off hold, found {len(off)}")

    # The first and last samples of a hold lie within one time step of its edges.
    for value, start, stop in steps:
        if stop - start < (MIN_HOLD_CYCLES - 0.1) * period:
            raise measure.MeasurementError(f"hold at {value} dBm lasts {(stop - start) / period:.2f} LO cycles, "
                                           f"less than {MIN_HOLD_CYCLES}")

    def hold_average(stop):
        begin = stop - AVERAGE_CYCLES * period
        return complex(measure.window_average(t, out_i, begin, stop), measure.window_average(t, out_q, begin, stop))

    offset = hold_average(off[0][2])
    drift = abs(offset - hold_average(off[0][2] - period))
    table = []
    for value, start, stop in steps:
        if value < OFF_DBM:
            continue
        vector = hold_average(stop) - offset
        if vector == 0:
            raise measure.MeasurementError(f"zero output at {value} dBm")
        table.append((value, vector, 20 * math.log10(abs(vector) / emf_volts(value))))
    if len(table) < MIN_STEPS:
        raise measure.MeasurementError(f"only {len(table)} power steps")

    # An offset taken while the start-up transient still decays biases the small-signal gain.
    least = min(abs(row[1]) for row in table)
    if drift > OFFSET_DRIFT * least:
        raise measure.MeasurementError(f"offset moved {drift * 1e3:.4f} mV over the last LO cycle of its hold, "
                                       f"more than {OFFSET_DRIFT:.2%} of the least output ({least * 1e3:.3f} mV)")
    return offset, table


def p1db(path, timing_path):
    t, (pin_marker, out_i, out_q) = post.read_columns(path, ["v(pin_dbm)", "out_i", "out_q"])
    offset, table = p1db_steps(t, pin_marker, out_i, out_q, post.lo_period(timing_path))
    pin = [row[0] for row in table]
    gain = [row[2] for row in table]
    figures = {
        "p1db_dbm": measure.p1db_dbm(pin, gain),
        "gain_db": float(np.mean(gain[:3])),
        "offset_mv": abs(offset) * 1e3,
    }
    return figures, table


# COMMAND

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["s11", "p1db"])
    parser.add_argument("data")
    args = parser.parse_args()
    folder = post.run_folder()

    if args.bench == "s11":
        figures = s11(folder / args.data)
    else:
        figures, table = p1db(folder / args.data, folder / "p1db_timing.txt")
        with open(folder / "p1db_steps.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["pin_dbm", "i_mv", "q_mv", "gain_db"])
            for pin, vector, gain in table:
                writer.writerow([f"{pin:.2f}", f"{vector.real * 1e3:.5f}", f"{vector.imag * 1e3:.5f}", f"{gain:.4f}"])

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    post.guarded("rf", main)
