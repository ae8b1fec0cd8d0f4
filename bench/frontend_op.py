#!/usr/bin/env python3
import sys

import frontend_common as common

SIGNAL = ["xl.xmcg", "xl.xmsk", "xg.xmi1", "xg.xmi2", "xg.xti1", "xg.xti2", "xg.xmq1", "xg.xmq2", "xg.xtq1", "xg.xtq2"]
BIAS = ["xl.xmr", "xl.xma", "xl.xmpb"]
NODES = ["node_vcm", "node_src", "node_drain", "node_gate", "node_out"]
CURRENTS = ["idd_bias", "idd_lna", "idd_gm"]


def parse(log, folder):
    devices = {}
    for line in log.split("\n"):
        words = line.split()
        if len(words) != 9 or words[0] != "device":
            continue
        try:
            numbers = [abs(float(word)) for word in words[2:]]
        except ValueError as error:
            raise common.CheckError(f"unparsed device line in {folder}: {line}") from error
        devices[words[1]] = dict(zip(["id", "vgs", "vds", "vdsat", "gm", "gmb", "gds"], numbers))
    missing = [name for name in SIGNAL + BIAS if name not in devices]
    if missing:
        raise common.CheckError(f"no operating point for {', '.join(missing)} in {folder}")
    return devices


def check(corner):
    folder = common.BUILD / "op" / corner
    log = common.spice.run(common.blocks() + common.spice.inline(common.ROOT / "bench" / "frontend_op.sp"), folder, corner)
    figures = common.spice.values(log)
    missing = [name for name in NODES + CURRENTS if name not in figures]
    if missing:
        raise common.CheckError(f"{folder} printed no {', '.join(missing)}")
    return corner, parse(log, folder), figures


def main():
    results = common.each_corner(check, common.corner_list("operating points of cg_lna and gm_stage"))

    failed = False
    print("| corner | device | Id (uA) | abs Vgs (V) | abs Vds (V) | Vdsat (V) | gm (mS) | gmb (mS) | gds (mS) | Vds - Vdsat (V) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner, devices, figures in results:
        for name in SIGNAL + BIAS:
            device = devices[name]
            margin = device["vds"] - device["vdsat"]
            mark = "" if name in SIGNAL else " (bias)"
            print(f"| {corner} | {name}{mark} | {device['id'] * 1e6:.0f} | {device['vgs']:.3f} | {device['vds']:.3f} "
                  f"| {device['vdsat']:.3f} | {device['gm'] * 1e3:.2f} | {device['gmb'] * 1e3:.2f} "
                  f"| {device['gds'] * 1e3:.3f} | {margin:.3f} |")
            if name in SIGNAL and margin <= 0:
                failed = True
    print()
    print("| corner | vcm (V) | CG source (V) | CG drain (V) | CG gate (V) | gm stage output (V) "
          "| cgm_bias (mA) | cg_lna (mA) | gm_stage (mA) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner, devices, figures in results:
        nodes = " | ".join(f"{figures[name]:.3f}" for name in NODES)
        currents = " | ".join(f"{figures[name] * 1e3:.3f}" for name in CURRENTS)
        print(f"| {corner} | {nodes} | {currents} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
