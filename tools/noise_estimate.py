import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flock import spice  # noqa: E402

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 50.0

# DECK
# cg_lna from a 50 ohm source into the RF bias resistor of the mixer. ngspice has no periodic noise
# analysis, so the switches and baseband capacitors are left out, and the noise sampled onto the banks
# is added by hand below.
DECK = """
.include {root}/ip/cgm_bias.sp
.include {root}/ip/cg_lna.sp
Vdd vdd 0 {{vdd}}
XBIAS vdd 0 vcm vbn_cg vbp_gm cgm_bias
XLNA vdd 0 rf_in rf vbn_cg cg_lna
Vsrc src 0 dc 0 ac 1
Rsrc src rf_in {source}
Rbias rf vcm 40k noisy=0
.noise v(rf) Vsrc lin 1 {frequency} {frequency}
.control
run
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*{kelvin}*{source}))
let gain_db = 20*log10(onoise_spectrum/inoise_spectrum)
print nf_db gain_db
.endc
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--frequency", type=float, default=600e6)
    parser.add_argument("--bank-units", type=float, default=27.0, help="units a path samples")
    parser.add_argument("--unit-ff", type=float, default=22.2,
                        help="a 9.2 fF MIM unit with its routes (13.0 fF a unit outside the share, extracted, tt)")
    parser.add_argument("--out", default=str(ROOT / "build" / "noise_estimate"))
    args = parser.parse_args()

    kelvin = 300.15
    body = DECK.format(root=ROOT, source=SOURCE_OHM, frequency=args.frequency, kelvin=kelvin)
    log = spice.run(body, Path(args.out) / args.corner, args.corner, options="reltol=1e-4")
    found = spice.values(log)
    if "nf_db" not in found or "gain_db" not in found:
        raise SystemExit("noise run printed no nf_db or gain_db")
    print(f"cg_noise_figure_db = {found['nf_db']:.2f}")
    print(f"cg_gain_db = {found['gain_db']:.2f}")

    # SAMPLED NOISE
    # Each path samples kT/C onto its bank every LO cycle, which folds into the band up to f_LO/2. It is
    # referred to the source by the voltage gain from the source to the baseband node.
    sampled = args.unit_ff * 1e-15 * args.bank_units
    density = BOLTZMANN * kelvin / sampled / (args.frequency / 2)
    source = 4 * BOLTZMANN * kelvin * SOURCE_OHM
    gain = 10 ** (found["gain_db"] / 20)
    front = 10 ** (found["nf_db"] / 10)
    total = front + density / gain ** 2 / source
    print(f"sampled_noise_uv = {math.sqrt(BOLTZMANN * kelvin / sampled) * 1e6:.1f}")
    print(f"noise_figure_estimate_db = {10 * math.log10(total):.2f}")


if __name__ == "__main__":
    main()
