#!/usr/bin/env python3
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flock import corners, spice  # noqa: E402

WIDTH = 5.0
STEP = 0.005
CGG_STEP = 0.02
CORNER_NAMES = ("tt", "ss_cold", "ff_hot")
DEVICES = {
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", "n", (0.15, 0.5, 1.0)),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", "p", (0.15, 0.5, 1.0)),
    "pfet_01v8_lvt": ("sky130_fd_pr__pfet_01v8_lvt", "p", (0.35, 0.5, 1.0)),
}
TARGETS = (10.0, 15.0)


def junctions(width):
    """ad, as, pd, ps for a single-finger device with 0.29 um diffusion ends."""
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def label(device, length):
    return f"{device}_{int(round(length * 100))}"


# GM/ID DECK
# The BSIM4 cgg output leaves out the overlap and fringe capacitance (a third of the total at L = 0.15 um),
# so Cgg is taken from the imaginary gate current of a one-point AC run on a coarser grid of gate voltages.

def gmid_body(vdd):
    lines = [f"Vgn gn 0 0 ac 1", f"Vgp gp 0 {vdd} ac 1", f"Vsup sup 0 {vdd}"]
    saves = {"n": [], "p": []}
    probes = {"n": [], "p": []}
    for device, (model, polarity, lengths) in DEVICES.items():
        for length in lengths:
            name = label(device, length)
            gate, drain = f"g_{name}", f"d_{name}"
            common, supply = ("gn", "0") if polarity == "n" else ("gp", "sup")
            lines.append(f"V{name} {drain} 0 {vdd / 2}")
            lines.append(f"Vm{name} {common} {gate} 0")
            lines.append(f"x{name} {drain} {gate} {supply} {supply} {model} w={WIDTH} l={length} {junctions(WIDTH)}")
            inner = f"@m.x{name}.m{model}"
            saves[polarity] += [f"i(V{name})", f"{inner}[gm]", f"{inner}[gds]"]
            probes[polarity].append(f"Vm{name}")
    count = int(round(vdd / CGG_STEP))
    lines += [".control", "set wr_singlescale"]
    for polarity, source in (("n", "Vgn"), ("p", "Vgp")):
        vectors = " ".join(saves[polarity])
        lines += [f"save {vectors}",
                  "unset appendwrite",
                  f"dc {source} 0 {vdd} {STEP}",
                  f"wrdata gmid_{polarity}.txt {vectors}",
                  "destroy all",
                  "save " + " ".join(f"i({probe})" for probe in probes[polarity]),
                  "set appendwrite",
                  "let index = 0",
                  f"while index <= {count}",
                  f"  let gate = index * {CGG_STEP}",
                  f"  alter @{source.lower()}[dc] = gate",
                  "  ac lin 1 100meg 100meg"]
        names = []
        for probe in probes[polarity]:
            lines.append(f"  let c{probe.lower()} = imag(i({probe})) / (2 * pi * 100e6)")
            names.append(f"c{probe.lower()}")
        lines += ["  let level = gate",
                  f"  wrdata cgg_{polarity}.txt level {' '.join(names)}",
                  "  destroy all",
                  "  let index = index + 1",
                  "end",
                  f"alter @{source.lower()}[dc] = {0 if polarity == 'n' else vdd}"]
    lines.append(".endc")
    return "\n".join(lines)


def gmid_tables(folder, vdd):
    """Per device and length: rows of Vgs, ID/W (A/um), gm/ID (1/V), gm/gds, fT (Hz)."""
    tables = {}
    for polarity in ("n", "p"):
        data = np.array(spice.read_table(folder / f"gmid_{polarity}.txt"))
        gate_caps = np.array(spice.read_table(folder / f"cgg_{polarity}.txt"))
        sweep = data[:, 0]
        column, probe = 1, 2
        for device, (_, kind, lengths) in DEVICES.items():
            if kind != polarity:
                continue
            for length in lengths:
                current, gm, gds = (data[:, column + i] for i in range(3))
                column += 3
                cgg = np.abs(np.interp(sweep, gate_caps[:, 1], gate_caps[:, probe]))
                probe += 1
                vgs = sweep if polarity == "n" else vdd - sweep
                current = np.abs(current)
                with np.errstate(divide="ignore", invalid="ignore"):
                    rows = np.column_stack([vgs, current / WIDTH, gm / current, gm / gds,
                                            gm / (2 * math.pi * cgg)])
                rows = rows[np.argsort(rows[:, 0])]
                tables[(device, length)] = rows
        if column != data.shape[1] or probe != gate_caps.shape[1]:
            raise RuntimeError(f"unexpected column count in the {polarity} tables of {folder}")
        if len(gate_caps) != int(round(vdd / CGG_STEP)) + 1:
            raise RuntimeError(f"cgg_{polarity}.txt has {len(gate_caps)} rows")
    return tables


def operating_point(rows, target):
    """Vgs, ID/W, gm/ID, gm/gds and fT at the strong-inversion crossing of target, or None if never reached."""
    gmid = rows[:, 2]
    for index in range(len(rows) - 2, -1, -1):
        low, high = gmid[index + 1], gmid[index]
        if high >= target > low:
            share = (high - target) / (high - low)
            return rows[index] + share * (rows[index + 1] - rows[index])
    return None


# DELAY DECK

def inverter(name, node_in, node_out, scale=1):
    """Minimum inverter: nfet 0.42/0.15 and pfet 1.0/0.15, scaled by width."""
    wn, wp = 0.42 * scale, 1.0 * scale
    return (f"X{name}n {node_out} {node_in} 0 0 sky130_fd_pr__nfet_01v8 w={wn:.3g} l=0.15 {junctions(wn)}\n"
            f"X{name}p {node_out} {node_in} sup sup sky130_fd_pr__pfet_01v8 w={wp:.3g} l=0.15 {junctions(wp)}\n")


def fanout(name, node, count=3):
    """Extra inverter inputs that load a node to fan-out 4 together with the stage it drives."""
    return "".join(inverter(f"{name}{i}", node, f"{name}{i}_out") for i in range(count))


def transmission_gate(name, a, b, gate_n, gate_p):
    return (f"X{name}n {a} {gate_n} {b} 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junctions(0.42)}\n"
            f"X{name}p {a} {gate_p} {b} sup sky130_fd_pr__pfet_01v8 w=1 l=0.15 {junctions(1.0)}\n")


PERIOD = 2e-9


def delay_body(vdd):
    edge = 50e-12
    text = [f"Vsup sup 0 {vdd}"]

    # FO4 CHAIN
    text.append(f"Vin in_src 0 pulse(0 {vdd} 0.5n {edge} {edge} {PERIOD / 2 - edge} {PERIOD})")
    text.append("Rin in_src in 50")
    text.append(inverter("a", "in", "n1"))
    text.append(inverter("b", "n1", "n2") + fanout("lb", "n1"))
    text.append(inverter("c", "n2", "n3") + fanout("lc", "n2"))
    text.append(inverter("d", "n3", "n4") + fanout("ld", "n3"))
    text.append(fanout("le", "n4", 4))

    # CLOCK AND DATA BUFFERS
    text.append(f"Vck ck_src 0 pulse(0 {vdd} 1n {edge} {edge} {PERIOD / 2 - edge} {PERIOD})")
    text.append("Rck ck_src ck_in 50")
    text.append(inverter("ck1", "ck_in", "ckb0", 2) + inverter("ck2", "ckb0", "ck", 2))
    text.append(inverter("ck3", "ck", "ckb", 2))
    # Data moves in the middle of the opaque phase so that every rising clock edge launches a new value.
    text.append(f"Vd d_src 0 pulse(0 {vdd} 0.5n {edge} {edge} {PERIOD - edge} {2 * PERIOD})")
    text.append("Rd d_src d_in 50")
    text.append(inverter("dbuf", "d_in", "d"))

    # TG LATCH
    text.append(transmission_gate("tin", "d", "x", "ck", "ckb"))
    text.append(inverter("q", "x", "q"))
    text.append(inverter("fb", "q", "fb"))
    text.append(transmission_gate("tfb", "fb", "x", "ckb", "ck"))
    text.append(fanout("lq", "q", 4))

    text += [
        ".control",
        "set wr_singlescale",
        "save v(n2) v(n3) v(ck) v(q)",
        "tran 1p 9n",
        "wrdata delay.txt v(n2) v(n3) v(ck) v(q)",
        ".endc",
    ]
    return "\n".join(text)


def crossings(time, voltage, level, direction):
    above = voltage > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rising = bool(above[index + 1])
        if rising != (direction > 0):
            continue
        share = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
        found.append(time[index] + share * (time[index + 1] - time[index]))
    return np.array(found)


def after(edges, start):
    later = edges[edges > start]
    if not len(later):
        raise RuntimeError("no output edge after its input edge")
    return later[0] - start


def delays(folder, vdd):
    data = np.array(spice.read_table(folder / "delay.txt"))
    time, n2, n3, clock, output = data.T
    half = vdd / 2
    settle = 2e-9

    # FO4
    falls = [after(crossings(time, n3, half, -1), t) for t in crossings(time, n2, half, +1) if t > settle]
    rises = [after(crossings(time, n3, half, +1), t) for t in crossings(time, n2, half, -1) if t > settle]

    # CLOCK TO OUTPUT
    q_edges = np.sort(np.concatenate([crossings(time, output, half, +1), crossings(time, output, half, -1)]))
    launches = [after(q_edges, t) for t in crossings(time, clock, half, +1) if t > settle]
    if not falls or not rises or len(launches) < 2:
        raise RuntimeError(f"too few edges in {folder / 'delay.txt'}")
    if max(launches) > PERIOD / 2:
        raise RuntimeError("latch output did not follow the clock within half a period")
    return {"fo4_fall": max(falls), "fo4_rise": max(rises),
            "fo4": (max(falls) + max(rises)) / 2, "latch_clk_q": max(launches)}


# DRIVER

def run_corner(name, runs):
    vdd = corners.find(name).vdd
    gmid_folder = runs / f"gmid_{name}"
    delay_folder = runs / f"delay_{name}"
    for stale in gmid_folder.glob("*.txt"):
        stale.unlink()
    spice.run(gmid_body(vdd), gmid_folder, name)
    spice.run(delay_body(vdd), delay_folder, name)
    return gmid_tables(gmid_folder, vdd), delays(delay_folder, vdd)


def write_tables(out, name, tables):
    for (device, length), rows in tables.items():
        path = out / f"gmid_{device}_l{length:g}_{name}.txt"
        with path.open("w") as handle:
            handle.write("# vgs_v id_per_w_a_per_um gm_id_per_v gm_gds ft_hz\n")
            for row in rows:
                handle.write(" ".join(f"{value:.6g}" for value in row) + "\n")


def summary(results):
    lines = [f"gm/ID operating points, W = {WIDTH:g} um, Vds = vdd/2",
             f"{'corner':8} {'device':14} {'L um':>5} {'gm/ID':>5} {'Vgs V':>6} {'ID/W uA/um':>10} "
             f"{'gm/gds':>7} {'fT GHz':>7}"]
    for name, (tables, _) in results.items():
        for (device, length), rows in tables.items():
            for target in TARGETS:
                point = operating_point(rows, target)
                if point is None:
                    lines.append(f"{name:8} {device:14} {length:5.2f} {target:5.0f}   not reached")
                    continue
                vgs, density, _, intrinsic, ft = point
                lines.append(f"{name:8} {device:14} {length:5.2f} {target:5.0f} {vgs:6.3f} "
                             f"{density * 1e6:10.2f} {intrinsic:7.1f} {ft / 1e9:7.2f}")
    lines += ["", "Minimum inverter (nfet 0.42/0.15, pfet 1.0/0.15) and TG latch delays, ps",
              f"{'corner':8} {'FO4 fall':>8} {'FO4 rise':>8} {'FO4':>6} {'latch clk-q':>11}"]
    for name, (_, delay) in results.items():
        lines.append(f"{name:8} {delay['fo4_fall'] * 1e12:8.1f} {delay['fo4_rise'] * 1e12:8.1f} "
                     f"{delay['fo4'] * 1e12:6.1f} {delay['latch_clk_q'] * 1e12:11.1f}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables and logic delays of the kit at the sign-off corners")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "tables")
    parser.add_argument("--runs", type=Path, help="simulation folders (default OUT/runs)")
    args = parser.parse_args()
    runs = args.runs or args.out / "runs"
    args.out.mkdir(parents=True, exist_ok=True)

    # Two corners at a time, each run on one thread.
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_corner, name, runs) for name in CORNER_NAMES}
        results = {name: future.result() for name, future in futures.items()}

    for name, (tables, _) in results.items():
        write_tables(args.out, name, tables)
    text = summary(results)
    (args.out / "summary.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
