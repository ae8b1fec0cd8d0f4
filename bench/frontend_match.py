#!/usr/bin/env python3
import math
import sys

import frontend_common as common

NAMES = ["emf", "rf_in", "bb0", "bb90", "bb180", "bb270", "cgmargin", "sinkmargin"]
MATCH_FREQUENCIES = [400e6, 600e6, 800e6]
SMALL_DBM = -30
COMPRESSION_DBM = [-30, -25, -20, -15, -10, -5]
SETTLE = 16e-9
CYCLES = 8


def simulate(corner, frequency, power):
    folder = common.BUILD / "match" / corner / f"f{frequency / 1e6:.0f}_p{power:+d}"
    body = common.blocks() + common.spice.inline(common.ROOT / "bench" / "frontend_match.sp", {
        "frf": f"{frequency:.6g}", "pin_dbm": power, "settle": f"{SETTLE:.6g}", "cycles": CYCLES})
    common.spice.run(body, folder, corner)
    time, wave = common.columns(folder / "wave.txt", NAMES)
    start = SETTLE
    cycles = int((time[-1] - start) * frequency + 1e-6)
    emf = common.measure.phasor(time, wave["emf"], frequency, start, cycles)
    port = common.measure.phasor(time, wave["rf_in"], frequency, start, cycles)
    current = (emf - port) / 50
    if abs(current) == 0:
        raise common.CheckError(f"no port current in {folder}")
    impedance = port / current
    stop = start + cycles / frequency
    average = {name: common.measure.window_average(time, wave[name], start, stop) for name in ("bb0", "bb90", "bb180", "bb270")}
    # I = bb0 - bb180 and Q = bb270 - bb90
    in_phase = average["bb0"] - average["bb180"]
    quadrature = average["bb270"] - average["bb90"]
    amplitude = math.hypot(in_phase, quadrature)
    late = [index for index, t in enumerate(time) if t >= start]
    return {
        "z": impedance,
        "s11_db": 20 * math.log10(abs((impedance - 50) / (impedance + 50))),
        "gain": amplitude / abs(emf),
        "cg_margin": min(wave["cgmargin"][index] for index in late),
        "sink_margin": min(wave["sinkmargin"][index] for index in late),
    }


def check(corner):
    rows = {}
    for frequency in MATCH_FREQUENCIES:
        rows[("match", frequency)] = simulate(corner, frequency, SMALL_DBM)
    gains = [rows[("match", 600e6)]["gain"]]
    signal = None
    for power in COMPRESSION_DBM[1:]:
        result = simulate(corner, 600e6, power)
        gains.append(result["gain"])
        if power == -20:
            signal = result
    try:
        p1db, reached = common.measure.p1db_dbm(COMPRESSION_DBM, [20 * math.log10(gain) for gain in gains]), True
    except common.measure.MeasurementError:
        p1db, reached = COMPRESSION_DBM[-1], False
    return corner, rows, p1db, reached, signal, gains


def main():
    results = common.each_corner(check, common.corner_list("input match and compression of cg_lna with the mixer"))

    failed = False
    print("| corner | Z_in 0.4 GHz (ohm) | Z_in 0.6 GHz (ohm) | Z_in 0.8 GHz (ohm) | worst S11 (dB) "
          "| P1dB at 0.6 GHz (dBm) | CG Vds - Vdsat at -20 dBm (V) | sink Vds - Vdsat at -20 dBm (V) |")
    print("|---|---|---|---|---|---|---|---|")
    for corner, rows, p1db, reached, signal, gains in results:
        impedances = [rows[("match", frequency)]["z"] for frequency in MATCH_FREQUENCIES]
        worst = max(rows[("match", frequency)]["s11_db"] for frequency in MATCH_FREQUENCIES)
        text = [f"{z.real:.1f}{z.imag:+.1f}j" for z in impedances]
        p1db_text = f"{p1db:.1f}" if reached else f"> {p1db:.0f}"
        print(f"| {corner} | {' | '.join(text)} | {worst:.1f} | {p1db_text} "
              f"| {signal['cg_margin']:.3f} | {signal['sink_margin']:.3f} |")
        if worst > -8 or p1db < -20 or signal["cg_margin"] <= 0:
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
