import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from flock import measure, plan, post, spice  # noqa: E402
import states  # noqa: E402

BLOCKS = ("cgm_bias", "cg_lna", "mixer", "lo_gen", "vm_drive", "vm_core", "gm_stage")
LIMIT_DB = 0.2
LIMIT_DEG = 0.3


def code_sources(codes, tfirst, tstate, edge, vdd):
    """Eight PWL bit sources that load codes in normal mode, each bit changing half a state before its strobe."""
    lines = []
    for bit in range(7, -1, -1):
        level = [vdd * ((code >> bit) & 1) for code in codes]
        points = [f"0 {level[0]}"]
        for index in range(1, len(codes)):
            if level[index] != level[index - 1]:
                change = tfirst + (index - 0.5) * tstate
                points.append(f"{change:.6g} {level[index - 1]} {change + edge:.6g} {level[index]}")
        if len(points) == 1:
            lines.append(f"Vcode{bit} code{bit} 0 {level[0]}")
        else:
            lines.append(f"Vcode{bit} code{bit} 0 pwl(" + " ".join(points) + ")")
    return "\n".join(lines)


def deck(codes, vdd):
    """The constellation deck in normal mode, loading codes in the given order, then the phase check on 0x07."""
    flo = 600e6
    tstate, tfirst, edge = 4 / flo, 20e-9, 50e-12
    text = spice.inline(spice.ROOT / "bench" / "constellation.sp")
    kept = []
    for line in text.split("\n"):
        if line.startswith("Vcode") or line.startswith("Vmode0"):
            continue
        kept.append(line)
    text = "\n".join(kept)
    sources = "Vmode0 test_mode0 0 0\n" + code_sources(list(codes) + [codes[0]], tfirst, tstate, edge, vdd)
    return text.replace("* ELEMENT AND LOAD", sources + "\n\n* ELEMENT AND LOAD")


def run(folder, codes, vdd, core=None):
    """One run of the list, with vm_core from an extracted netlist where core names one."""
    body = spice.cells(*BLOCKS, netlists={"vm_core": core} if core else None) + deck(codes, vdd)
    spice.run(body, folder, "tt")
    t, (out_i, out_q, strobe) = post.read_columns(folder / "constellation.dat", ["out_i", "out_q", "v(strobe)"])
    points = states.state_points(t, out_i, out_q, strobe, len(codes) + 1, vdd)
    roles = ["phase" if code & 7 == plan.FULL_AMPLITUDE else "gain" for code in codes]
    result = measure.evaluate(points[:-1], codes, roles, points[-1], codes[0])
    return dict(zip(codes, result["errors"])), result


def main():
    parser = argparse.ArgumentParser(description="The 64 states at tt in list order and in reverse order.")
    parser.add_argument("--out", default="build/order")
    parser.add_argument("--core", help="extracted netlist of vm_core to simulate in place of its schematic")
    args = parser.parse_args()
    out = Path(args.out).resolve()
    core = Path(args.core).resolve() if args.core else None
    if core is not None and not core.is_file():
        parser.error(f"no netlist {core}")
    vdd = 1.8

    # The reverse list puts a different state before every state, and the phase check still follows 0x07.
    forward = plan.characterisation_list()
    backward = forward[::-1]
    backward.remove(0x07)
    backward.insert(0, 0x07)
    with ThreadPoolExecutor(2) as pool:
        first = pool.submit(run, out / "forward", forward, vdd, core)
        second = pool.submit(run, out / "backward", backward, vdd, core)
        (errors_forward, result_forward), (errors_backward, result_backward) = first.result(), second.result()

    worst_db = max(abs(errors_forward[c] - errors_backward[c]) for c in forward if c & 7 != plan.FULL_AMPLITUDE)
    worst_deg = max(abs(errors_forward[c] - errors_backward[c]) for c in forward if c & 7 == plan.FULL_AMPLITUDE)
    print("| code | error in list order | error in reverse order |")
    print("|---|---|---|")
    for code in forward:
        unit = "deg" if code & 7 == plan.FULL_AMPLITUDE else "dB"
        print(f"| 0x{code:02X} | {errors_forward[code]:.3f} {unit} | {errors_backward[code]:.3f} {unit} |")
    for name, result in (("list order", result_forward), ("reverse order", result_backward)):
        print(f"{name}: phase_rms_deg {result['phase_rms_deg']:.3f}, gain_rms_db {result['gain_rms_db']:.3f}, "
              f"states_ok {result['states_ok']}")
    print(f"order_gain_difference_db = {worst_db:.3f}")
    print(f"order_phase_difference_deg = {worst_deg:.3f}")
    if worst_db > LIMIT_DB or worst_deg > LIMIT_DEG:
        print(f"order check: a state depends on the one before it by more than {LIMIT_DB} dB or {LIMIT_DEG} degree")
        sys.exit(1)


if __name__ == "__main__":
    post.guarded("order", main, errors=(spice.SimulationError,))
