#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flock import post, spice  # noqa: E402
from flock.measure import MeasurementError  # noqa: E402

DECK = ROOT / "bench" / "lo_timing.sp"
CELLS = ("lo_gen", "vm_drive", "vm_core", "mixer")
DATA = "lo_timing.dat"
OPERATING_POINT = "lo_timing_op.txt"

# GATE LINES
# Window (W0 to W3) in which each gate line of vm_drive pulses. The I path samples and resets in W1,
# shares in W2 and clears its bank in W3. The Q path samples in W2, resets in W3, shares in W0 and
# clears its bank in W1.
PATH_WINDOWS = {"i": {"s": 1, "h": 2, "r": 1, "b": 3}, "q": {"s": 2, "h": 0, "r": 3, "b": 1}}
GROUPS = ("ia", "qb", "ib", "qa")


def gate_lines():
    lines = {}
    for group in GROUPS:
        windows = PATH_WINDOWS[group[0]]
        lines[f"{group}s"] = windows["s"]
        for bit in range(1, 4):
            lines[f"{group}h{bit}"] = windows["h"]
        lines[f"{group}hf"] = windows["h"]
        lines[f"{group}rf"] = windows["r"]
        lines[f"{group}rb"] = windows["b"]
    return lines


LINE_WINDOW = gate_lines()
WINDOW_LINES = [f"w{k}" for k in range(4)]
MIXER_LINES = [f"m{k}" for k in range(4)]
COLUMNS = [f"v({name})" for name in WINDOW_LINES + MIXER_LINES + list(LINE_WINDOW)]


# MEASUREMENTS

def crossings(t, wave, level, rising):
    """Times at which wave crosses level in one direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if t.size < 2 or t.size != wave.size or not np.all(np.isfinite(wave)) or not np.all(np.isfinite(t)):
        raise MeasurementError("waveform missing or garbled")
    above = wave >= level
    index = np.where(~above[:-1] & above[1:])[0] if rising else np.where(above[:-1] & ~above[1:])[0]
    return t[index] + (level - wave[index]) * (t[index + 1] - t[index]) / (wave[index + 1] - wave[index])


def edges(t, wave, level, name):
    rises = crossings(t, wave, level, True)
    falls = crossings(t, wave, level, False)
    if rises.size < 2 or falls.size < 2:
        raise MeasurementError(f"{name} does not pulse through {level:.3f} V")
    return rises, falls


def first_after(times, moment):
    later = times[times > moment]
    return later[0] if later.size else None


def last_before(times, moment):
    earlier = times[times < moment]
    return earlier[-1] if earlier.size else None


def window_pulses(rises, falls, start):
    """(rise, fall) of every whole pulse that rises after start."""
    found = []
    for rise in rises[rises > start]:
        fall = first_after(falls, rise)
        if fall is not None:
            found.append((rise, fall))
    return found


def window_image_db(pulses, fclk):
    """Image ratio that the four gated mixer windows imply on their own, in dB.

    Window k, of mean width w_k and centres t at LO frequency f = fclk / 2, passes the fundamental
    P_k = sin(pi w_k f) mean(exp(j 2 pi f t)). The baseband pair z = sum_k bb_k exp(-j k pi/2) then holds
    the wanted term a = sum_k P_k exp(-j k pi/2) and the image b = sum_k conj(P_k) exp(-j k pi/2), so
    equal widths a quarter period apart give b = 0."""
    f_lo = 0.5 * fclk
    rotation = np.exp(-0.5j * np.pi * np.arange(4))
    fundamental = []
    for found in pulses:
        rise, fall = np.array(found).T
        centre = np.exp(2j * np.pi * f_lo * 0.5 * (rise + fall)).mean()
        fundamental.append(np.sin(np.pi * f_lo * (fall - rise).mean()) * centre)
    fundamental = np.array(fundamental)
    wanted = np.sum(fundamental * rotation)
    image = np.sum(np.conj(fundamental) * rotation)
    return 20 * np.log10(max(abs(image), 1e-12) / abs(wanted))


def timing_figures(t, mixer, lines, threshold, fclk, start):
    """Figures of the four gated mixer lines (m0..m3 in window order) and of the slice gate lines, each
    given as (window index, wave), all judged at one threshold from start on. Times come out in ps."""
    half = 0.5 / fclk
    mixer_edges = [edges(t, wave, threshold, f"m{k}") for k, wave in enumerate(mixer)]
    pulses = [window_pulses(rises, falls, start) for rises, falls in mixer_edges]
    if min(len(found) for found in pulses) < 1:
        raise MeasurementError("a mixer line has no whole window after the start")

    # MIXER WINDOWS
    spacing = []
    gaps = []
    widths = []
    for k in range(4):
        rises_next, _ = mixer_edges[(k + 1) % 4]
        for rise, fall in pulses[k]:
            widths.append(fall - rise)
            rise_next = first_after(rises_next, rise)
            if rise_next is None:
                continue
            fall_next = first_after(mixer_edges[(k + 1) % 4][1], rise_next)
            if fall_next is None:
                continue
            gaps.append(rise_next - fall)
            spacing.append(0.5 * (rise_next + fall_next) - 0.5 * (rise + fall) - half)
    if len(spacing) < 4:
        raise MeasurementError("too few adjacent window pairs to judge the spacing")

    # SLICE LINES AGAINST THE NEXT AND PREVIOUS MIXER WINDOWS
    # For each window of the line's own mixer line, the slice pulse is the one that falls first after the
    # window opens. Its fall is held against the next window's rise, its rise against the previous one's fall.
    exit_margin = np.inf
    entry_margin = np.inf
    exit_line = entry_line = ""
    for name, (window, wave) in lines.items():
        line_rises, line_falls = edges(t, wave, threshold, name)
        next_rises = mixer_edges[(window + 1) % 4][0]
        previous_falls = mixer_edges[(window - 1) % 4][1]
        judged = 0
        for rise, _ in pulses[window]:
            fall_line = first_after(line_falls, rise)
            rise_next = first_after(next_rises, rise)
            if fall_line is None or rise_next is None:
                continue
            rise_line = last_before(line_rises, fall_line)
            fall_previous = last_before(previous_falls, fall_line)
            if rise_line is None or fall_previous is None:
                continue
            judged += 1
            if rise_next - fall_line < exit_margin:
                exit_margin, exit_line = rise_next - fall_line, name
            if rise_line - fall_previous < entry_margin:
                entry_margin, entry_line = rise_line - fall_previous, name
        if not judged:
            raise MeasurementError(f"no whole pulse of {name} to judge")

    spacing = np.array(spacing)
    return {
        "window_image_db": window_image_db(pulses, fclk),
        "slice_margin_ps": exit_margin * 1e12,
        "slice_entry_margin_ps": entry_margin * 1e12,
        "spacing_error_ps": np.abs(spacing).max() * 1e12,
        "spacing_mean_ps": spacing.mean() * 1e12,
        "gap_min_ps": min(gaps) * 1e12,
        "width_min_ps": min(widths) * 1e12,
        "width_spread_ps": (max(widths) - min(widths)) * 1e12,
        "width_share": min(widths) / half,
    }, {"slice_margin_line": exit_line, "slice_entry_line": entry_line}


def read_operating_point(path):
    """Named numbers written by the deck: vcm, the switch thresholds, the clock and the start of judging."""
    found = {}
    for line in Path(path).read_text().split("\n"):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: {line.strip()} is not a number") from None
    for name in ("vcm_v", "vth_unit_v", "vth_mixer_v", "fclk_hz", "tbegin_s"):
        if name not in found or not np.isfinite(found[name]):
            raise MeasurementError(f"{path}: no {name}")
    return found


def score(folder):
    """Figures of one run of the deck in folder."""
    folder = Path(folder)
    point = read_operating_point(folder / OPERATING_POINT)
    t, waves = post.read_columns(folder / DATA, COLUMNS)
    wave = dict(zip(WINDOW_LINES + MIXER_LINES + list(LINE_WINDOW), waves))
    # The lower of the two thresholds opens a switch earliest and closes it last.
    threshold = point["vcm_v"] + min(point["vth_unit_v"], point["vth_mixer_v"])
    figures, worst = timing_figures(t, [wave[name] for name in MIXER_LINES],
                                    {name: (window, wave[name]) for name, window in LINE_WINDOW.items()},
                                    threshold, point["fclk_hz"], point["tbegin_s"])
    figures["threshold_v"] = threshold
    return figures, worst


def simulate(corner, fclk, folder, deck=DECK):
    """One run of the deck through ngspice at a corner and master clock; returns its log and figures."""
    log = spice.run(spice.cells(*CELLS) + spice.inline(deck, {"fclk": f"{fclk:.6g}"}), folder, corner)
    figures, worst = score(folder)
    for name in ("lo_gen_ma", "drive_ma"):
        value = spice.values(log).get(name)
        if value is None:
            raise MeasurementError(f"{folder}: {name} not printed")
        figures[name] = value
    return figures, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Scores a run of the LO timing deck.")
    parser.add_argument("folder", nargs="?", help="run folder (default: SIGNOFF_DIR or the current one)")
    args = parser.parse_args(argv)
    folder = Path(args.folder) if args.folder else post.run_folder()
    figures, worst = score(folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, line in worst.items():
        print(f"{name}: {line}")


if __name__ == "__main__":
    post.guarded("lo_timing", main, (IndexError,))
