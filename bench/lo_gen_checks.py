#!/usr/bin/env python3
import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "bench"))

import lo_timing  # noqa: E402
from flock import corners, post, spice  # noqa: E402
from flock.measure import MeasurementError  # noqa: E402

BUILD = ROOT / "build" / "lo_gen"
CAPTURE_EDGE = 2.5e-9  # s, the clk_p rising edge named in the release check, common to 0.8 and 1.6 GHz
RAMP = 50e-12  # s, rst_n edge of the benches

# RELEASE WINDOW
# rst_n (at vdd/2) must rise at least SETUP before a clk_p rising edge (differential zero crossing) to be
# taken by that edge, and at least HOLD after it to be taken by the next one. A negative SETUP allows the
# release to follow the edge. The characterize command put the change of edge between 120 ps (ff_hot,
# 1.6 GHz) and 217 ps (ss_cold, 0.8 GHz) after the edge, and 30 ps are added on each side.
SETUP = -0.090e-9
HOLD = 0.260e-9

# LIMITS
MIN_WIDTH = 0.6  # of half a master period, at vdd/2
MAX_CURRENT = 3.2e-3  # A at tt with a 1.6 GHz master clock
MAX_SKEW = 5e-12  # s, W0 of two copies, and W0 between the two ends of the release window
MAX_SPACING_ERROR = 2.0  # ps, window centres of the gated mixer lines against half a master period


class CheckError(RuntimeError):
    pass


# DECKS

def deck(name, **params):
    text = (ROOT / "bench" / f"lo_gen_{name}.sp").read_text()
    for key, value in params.items():
        text, count = re.subn(rf"(^\.param\b.*\b{key}=)\S+", rf"\g<1>{value:.6g}", text, count=1, flags=re.M)
        if count != 1:
            raise CheckError(f"bench lo_gen_{name}.sp has no parameter {key}")
    return spice.cells(*lo_timing.CELLS) + text


def simulate(name, folder, corner, **params):
    start = time.time()
    log = spice.run(deck(name, **params), BUILD / folder, corner)
    table = np.array(spice.read_table(BUILD / folder / "waves.txt"))
    return log, table, time.time() - start


# MEASUREMENTS

def crossings(t, wave, level, rising):
    """Times at which wave crosses level in one direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if t.size < 2 or t.size != wave.size or not np.all(np.isfinite(wave)):
        raise CheckError("waveform missing or garbled")
    above = wave >= level
    index = np.where(~above[:-1] & above[1:])[0] if rising else np.where(above[:-1] & ~above[1:])[0]
    return t[index] + (level - wave[index]) * (t[index + 1] - t[index]) / (wave[index + 1] - wave[index])


def pulses(t, wave, level, start=0.0):
    """(rise, fall) pairs of every whole pulse that rises after start."""
    rises = crossings(t, wave, level, True)
    falls = crossings(t, wave, level, False)
    found = []
    for rise in rises[rises > start]:
        later = falls[falls > rise]
        if later.size:
            found.append((rise, later[0]))
    return found


def window_figures(t, windows, vdd, fclk, start):
    """Width, period and swing of four 25% windows W0..W3 driven at a master clock fclk, at vdd/2."""
    half = 0.5 / fclk
    figures = {"width_min_ps": np.inf, "width_max_ps": -np.inf, "period_error_ps": 0.0,
               "high_v": np.inf, "low_v": -np.inf}
    for wave in windows:
        found = pulses(t, wave, vdd / 2, start)
        rises = crossings(t, wave, vdd / 2, True)
        rises = rises[rises > start]
        if not found or rises.size < 2:
            raise CheckError("fewer than two windows on a line")
        widths = np.array([fall - rise for rise, fall in found])
        figures["width_min_ps"] = min(figures["width_min_ps"], widths.min() * 1e12)
        figures["width_max_ps"] = max(figures["width_max_ps"], widths.max() * 1e12)
        periods = np.diff(rises)
        figures["period_error_ps"] = max(figures["period_error_ps"], np.abs(periods - 4 * half).max() * 1e12)
        tail = np.asarray(wave)[np.asarray(t) > start]
        figures["high_v"] = min(figures["high_v"], tail.max())
        figures["low_v"] = max(figures["low_v"], tail.min())
    return figures


def judge_windows(figures, vdd, fclk):
    half_ps = 0.5e12 / fclk
    faults = []
    if figures["period_error_ps"] > 0.02 * 4 * half_ps:
        faults.append("does not divide by two")
    if figures["width_min_ps"] < MIN_WIDTH * half_ps or figures["width_max_ps"] > half_ps:
        faults.append("window width outside its range")
    if figures["high_v"] < 0.9 * vdd or figures["low_v"] > 0.1 * vdd:
        faults.append("windows are not full swing")
    return faults


def judge_timing(figures):
    """Limits on the gated mixer lines and the slice gate lines, all at vcm + Vth."""
    faults = []
    if figures["slice_margin_ps"] < 0:
        faults.append(f"slice gate line {figures.get('slice_margin_line', '')} still on when the next mixer window opens")
    if figures["slice_entry_margin_ps"] < 0:
        faults.append(f"slice gate line {figures.get('slice_entry_line', '')} on before the previous mixer window closes")
    if figures["spacing_error_ps"] > MAX_SPACING_ERROR:
        faults.append("window centres are not half a master period apart")
    if figures["gap_min_ps"] <= 0:
        faults.append("adjacent mixer windows overlap")
    return faults


def first_rise(t, wave, level, after):
    found = crossings(t, wave, level, True)
    found = found[found > after]
    if not found.size:
        raise CheckError("no window after the release")
    return found[0]


def clock_edges(t, positive, negative):
    return crossings(t, np.asarray(positive) - np.asarray(negative), 0.0, True)


# CHECKS

def label(fclk):
    return f"{fclk / 1e9:.1f}".replace(".", "g")


def timing_run(corner, fclk, folder, deck=lo_timing.DECK):
    """The timing deck at a corner and clock: figures of the windows at vdd/2 and of the gated lines."""
    vdd = corners.find(corner).vdd
    start = time.time()
    figures, worst = lo_timing.simulate(corner, fclk, folder, deck)
    point = lo_timing.read_operating_point(Path(folder) / lo_timing.OPERATING_POINT)
    t, waves = post.read_columns(Path(folder) / lo_timing.DATA, lo_timing.COLUMNS)
    windows = window_figures(t, waves[:len(lo_timing.WINDOW_LINES)], vdd, fclk, point["tbegin_s"])
    figures.update({f"w_{key}": value for key, value in windows.items()})
    figures["run_s"] = time.time() - start
    return figures, worst


def check_speed(corner, fclk, deck=lo_timing.DECK, folder=None):
    vdd = corners.find(corner).vdd
    figures, worst = timing_run(corner, fclk, folder or BUILD / f"speed_{corner}_{label(fclk)}", deck)
    figures["mixer_width_min_ps"] = figures.pop("width_min_ps")
    figures["width_min_ps"] = figures["w_width_min_ps"]
    figures["gap_ps"] = figures["gap_min_ps"]
    faults = judge_windows({key[2:]: value for key, value in figures.items() if key.startswith("w_")}, vdd, fclk)
    faults += judge_timing({**figures, **worst})
    return figures, faults


def check_current(corner="tt", fclk=1.6e9):
    vdd = corners.find(corner).vdd
    figures, worst = timing_run(corner, fclk, BUILD / f"current_{corner}_{label(fclk)}")
    current = {"lo_gen_ma": figures["lo_gen_ma"], "drive_ma": figures["drive_ma"], "run_s": figures["run_s"]}
    faults = judge_windows({key[2:]: value for key, value in figures.items() if key.startswith("w_")}, vdd, fclk)
    if not 0 < figures["lo_gen_ma"] <= MAX_CURRENT * 1e3:
        faults.append("supply current out of range")
    return current, faults


def check_sync(corner, fclk=1.6e9):
    vdd = corners.find(corner).vdd
    release = CAPTURE_EDGE + 5 / fclk - SETUP - 150e-12
    log, table, seconds = simulate("sync", f"sync_{corner}_{label(fclk)}", corner,
                                   fclk=fclk, tlow=release - 3e-9, trel=release - RAMP / 2, tstop=release + 4e-9)
    t = table[:, 0]
    before = first_rise(t, table[:, 3], vdd / 2, 0.5e-9) - first_rise(t, table[:, 5], vdd / 2, 0.5e-9)
    first = [pulses(t, table[:, column], vdd / 2, release) for column in (3, 5)]
    count = min(len(first[0]), len(first[1]))
    if count < 3:
        raise CheckError("fewer than three W0 windows after the release")
    skew = max(abs(first[0][k][0] - first[1][k][0]) for k in range(count))
    figures = {"w0_skew_before_ps": abs(before) * 1e12, "w0_skew_ps": skew * 1e12, "run_s": seconds}
    faults = []
    if abs(abs(before) - 1 / fclk) > 0.1 / fclk:
        faults.append("the copies did not start in opposite states")
    if skew > MAX_SKEW:
        faults.append("W0 of the two copies differ after the release")
    return figures, faults


def release_run(corner, fclk, release, folder):
    vdd = corners.find(corner).vdd
    log, table, seconds = simulate("release", folder, corner, fclk=fclk, trel=release - RAMP / 2,
                                   tstop=CAPTURE_EDGE + 4e-9 + 4 / fclk)
    t = table[:, 0]
    firsts = [first_rise(t, table[:, 3 + k], vdd / 2, release) for k in range(4)]
    edges = clock_edges(t, table[:, 1], table[:, 2])
    edge = edges[np.argmin(np.abs(edges - CAPTURE_EDGE))]
    return firsts, edge, seconds


def check_release(corner, fclk=1.6e9):
    period = 1 / fclk
    late = CAPTURE_EDGE - SETUP - 2e-12
    early = CAPTURE_EDGE - period + HOLD + 2e-12
    if early >= late:
        raise CheckError("the release window leaves no time in a master period")
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(lambda item: release_run(corner, fclk, item[1], f"release_{corner}_{label(fclk)}_{item[0]}"),
                             (("early", early), ("late", late))))
    (first_early, edge, seconds_early), (first_late, _, seconds_late) = runs
    shift = abs(first_early[0] - first_late[0])
    leader = int(np.argmin(first_late))
    figures = {"w0_shift_ps": shift * 1e12, "first_window": leader,
               "w0_after_edge_periods": (first_late[0] - edge) / period,
               "run_s": seconds_early + seconds_late}
    faults = []
    if shift > MAX_SKEW:
        faults.append("W0 moves between the two ends of the release window")
    if leader != 0 or int(np.argmin(first_early)) != 0:
        faults.append("W0 is not the first window")
    return figures, faults


def characterize(corner, fclk, count=8):
    """Bisect the rst_n release time at which the capture moves from CAPTURE_EDGE to the next edge."""
    period = 1 / fclk
    low, high = CAPTURE_EDGE - 0.3e-9, CAPTURE_EDGE + 0.45e-9
    reference, _, _ = release_run(corner, fclk, low, f"window_{corner}_{label(fclk)}_low")
    later, _, _ = release_run(corner, fclk, high, f"window_{corner}_{label(fclk)}_high")
    if abs(later[0] - reference[0] - period) > 10e-12:
        raise CheckError("the ends of the search are not one master period apart")
    odd = []
    for step in range(count):
        middle = 0.5 * (low + high)
        firsts, _, _ = release_run(corner, fclk, middle, f"window_{corner}_{label(fclk)}_{step}")
        if int(np.argmin(firsts)) != 0:
            odd.append(middle)
        if abs(firsts[0] - reference[0]) < 0.5 * period:
            low = middle
        else:
            high = middle
    return {"flip_ps": (0.5 * (low + high) - CAPTURE_EDGE) * 1e12, "resolution_ps": (high - low) * 1e12,
            "odd_starts": len(odd)}


# COMMAND

CHECKS = {
    "speed": lambda corner, fclk: check_speed(corner, fclk),
    "sync": lambda corner, fclk: check_sync(corner, fclk),
    "release": lambda corner, fclk: check_release(corner, fclk),
    "current": lambda corner, fclk: check_current(corner, fclk),
}


def report(name, figures):
    for key, value in figures.items():
        print(f"{name}_{key} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks of the LO generator lo_gen.")
    parser.add_argument("check", choices=sorted(CHECKS) + ["characterize"])
    parser.add_argument("--corner", action="append", help="sign-off corner, repeatable (default tt)")
    parser.add_argument("--fclk", action="append", type=float, help="master clock in Hz, repeatable (default 1.6e9)")
    args = parser.parse_args(argv)
    corner_names = args.corner or ["tt"]
    clocks = args.fclk or [1.6e9]
    failed = False
    for corner in corner_names:
        corners.find(corner)
        for fclk in clocks:
            name = f"{args.check}_{corner}_{label(fclk)}"
            try:
                if args.check == "characterize":
                    report(name, characterize(corner, fclk))
                    continue
                figures, faults = CHECKS[args.check](corner, fclk)
            except (CheckError, MeasurementError, spice.SimulationError, OSError, ValueError, IndexError) as error:
                print(f"{name}: cannot run: {error}", file=sys.stderr)
                failed = True
                continue
            report(name, figures)
            for fault in faults:
                print(f"{name}: FAIL: {fault}", file=sys.stderr)
            failed = failed or bool(faults)
            print(f"{name}: {'FAIL' if faults else 'pass'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
