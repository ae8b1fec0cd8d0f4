import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flock import spice  # noqa: E402

BLOCKS = {"XBIAS": "cgm_bias", "XLNA": "cg_lna", "XLO": "lo_gen", "XVMOD": "vm", "XGM": "gm_stage"}
CELLS = ("cgm_bias", "cg_lna", "mixer", "vm_core", "vm_drive", "gm_stage", "lo_gen")


# DECK
# The power deck with every block of the element on a supply of its own, each through a 0 V source.
def split_deck():
    lines = spice.inline(ROOT / "bench" / "power.sp").split("\n")
    for instance, block in BLOCKS.items():
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
        if len(found) != 1 or " vdd " not in lines[found[0]]:
            raise SystemExit(f"power deck: no single line of {instance} with vdd on it")
        lines[found[0]] = lines[found[0]].replace(" vdd ", f" vdd_{block} ", 1)
    text = "\n".join(lines)
    sources = "".join(f"V{block} vdd vdd_{block} 0\n" for block in BLOCKS.values())
    text = text.replace(".ends element", sources + ".ends element")
    measures = "".join(f"meas tran i_{block} avg i(v.xdut.v{block}) from=$&tbegin to=$&tstop\n"
                       f"let p_{block}_mw = i_{block} * vsupply * 1e3\nprint p_{block}_mw\n"
                       for block in BLOCKS.values())
    text = text.replace("meas tran idd_avg avg i(vdd) from=$&tbegin to=$&tstop\n",
                        "meas tran idd_avg avg i(vdd) from=$&tbegin to=$&tstop\n" + measures)
    saves = " ".join(f"i(v.xdut.v{block})" for block in BLOCKS.values())
    return text.replace(".save i(vdd)", f".save i(vdd) {saves}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--core", default=str(ROOT / "build" / "extracted" / "vm_core.spice"),
                        help="netlist of vm_core, by default the extracted one")
    parser.add_argument("--out", default=str(ROOT / "build" / "power_by_block"))
    args = parser.parse_args()

    core = Path(args.core).resolve()
    if not core.is_file():
        raise SystemExit(f"no netlist {core}")
    body = spice.cells(*CELLS, netlists={"vm_core": core}) + split_deck()
    log = spice.run(body, Path(args.out) / args.corner, args.corner, options="reltol=1e-4 klu")
    found = spice.values(log)
    names = ["power_mw"] + [f"p_{block}_mw" for block in BLOCKS.values()]
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"not measured: {', '.join(missing)}")
    for name in names:
        print(f"{name} = {found[name]:.3f}")
    print(f"p_sum_mw = {sum(found[name] for name in names[1:]):.3f}")


if __name__ == "__main__":
    main()
