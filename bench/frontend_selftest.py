#!/usr/bin/env python3
import cmath
import math
import sys
import tempfile
from pathlib import Path

import frontend_common as common
from frontend_match import one_db_point


def sampled(function, stop, count):
    time = [stop * index / count for index in range(count + 1)]
    return time, [function(t) for t in time]


def expect(name, value, target, tolerance):
    if abs(value - target) > tolerance:
        raise AssertionError(f"{name}: {value} where {target} was expected")


def test_phasor():
    frequency = 600e6
    time, wave = sampled(lambda t: 0.3 + 0.02 * math.cos(2 * math.pi * frequency * t + 0.7), 20 / frequency, 4000)
    value = common.phasor(time, wave, frequency, 3 / frequency)
    expect("phasor magnitude", abs(value), 0.02, 1e-5)
    expect("phasor phase", cmath.phase(value), 0.7, 1e-3)
    # a later phase on the port voltage must read as a different impedance angle
    time, late = sampled(lambda t: 0.02 * math.cos(2 * math.pi * frequency * t - 0.7), 20 / frequency, 4000)
    expect("phasor sign", cmath.phase(common.phasor(time, late, frequency, 3 / frequency)), -0.7, 1e-3)


def test_impedance():
    # a 50 ohm source into 25 - 10j ohm gives the port voltage by division
    frequency = 400e6
    load = 25 - 10j
    port = load / (load + 50)
    time, emf = sampled(lambda t: math.cos(2 * math.pi * frequency * t), 12 / frequency, 6000)
    _, voltage = sampled(lambda t: abs(port) * math.cos(2 * math.pi * frequency * t + cmath.phase(port)),
                         12 / frequency, 6000)
    source = common.phasor(time, emf, frequency, 2 / frequency)
    node = common.phasor(time, voltage, frequency, 2 / frequency)
    impedance = node / ((source - node) / 50)
    expect("impedance real", impedance.real, 25, 0.05)
    expect("impedance imaginary", impedance.imag, -10, 0.05)


def test_mean():
    time, wave = sampled(lambda t: 2 * t, 1.0, 1000)
    expect("mean", common.mean(time, wave, 0.25, 0.75), 1.0, 1e-9)
    for start, stop in ((0.5, 0.5), (0.6, 0.4)):
        try:
            common.mean(time, wave, start, stop)
        except common.CheckError:
            continue
        raise AssertionError("an empty window must fail")


def test_one_db_point():
    powers = [-30, -25, -20, -15, -10]
    gains = [10 ** (-drop / 20) for drop in (0, 0.1, 0.5, 1.5, 3)]
    point, reached = one_db_point(powers, gains)
    expect("P1dB", point, -17.5, 1e-9)
    if not reached:
        raise AssertionError("compression was reached")
    point, reached = one_db_point(powers, [1.0, 0.99, 0.98, 0.97, 0.96])
    if reached or point != -10:
        raise AssertionError("a sweep without compression must report only its last power")


def test_columns():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "wave.txt"
        path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
        time, wave = common.columns(path, ["a", "b"])
        if time != [0, 1e-9] or wave["a"] != [1, 3] or wave["b"] != [2, 4]:
            raise AssertionError("columns read in the wrong order")
        for text in ("0 1 0\n", "", "0 1 x 2\n"):
            path.write_text(text)
            try:
                common.columns(path, ["a", "b"])
            except (common.CheckError, common.spice.SimulationError, ValueError):
                continue
            raise AssertionError(f"garbled table {text!r} must fail")
        try:
            common.columns(Path(folder) / "missing.txt", ["a"])
        except (common.CheckError, OSError):
            pass
        else:
            raise AssertionError("a missing table must fail")


def main():
    tests = [test_phasor, test_impedance, test_mean, test_one_db_point, test_columns]
    failures = 0
    for test in tests:
        try:
            test()
        except AssertionError as error:
            failures += 1
            print(f"FAIL {test.__name__}: {error}")
    print(f"{len(tests) - failures} of {len(tests)} measurement tests passed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
