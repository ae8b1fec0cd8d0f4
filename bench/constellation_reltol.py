import argparse
import csv
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flock import spice  # noqa: E402

BLOCKS = ("cgm_bias", "cg_lna", "mixer", "lo_gen", "vm_drive", "vm_core", "gm_stage")


def run(folder, reltol):
    body = spice.cells(*BLOCKS) + spice.inline(spice.ROOT / "bench" / "constellation.sp")
    spice.run(body, folder, "tt", options=f"reltol={reltol}")
    scored = subprocess.run([sys.executable, str(spice.ROOT / "bench" / "states.py"), "characterisation", "constellation.dat"],
                            cwd=folder, env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    if scored.returncode != 0:
        raise SystemExit(f"scoring failed in {folder}: {scored.stderr.strip()}")
    return spice.values(scored.stdout), points(folder / "characterisation_points.csv")


def points(path):
    return {row["entry"]: complex(float(row["i_mv"]), float(row["q_mv"])) for row in csv.DictReader(open(path))}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/reltol")
    args = parser.parse_args()
    out = Path(args.out).resolve()

    # both runs side by side, one thread each
    with ThreadPoolExecutor(2) as pool:
        normal_run = pool.submit(run, out / "reltol_1e-4", "1e-4")
        tight_run = pool.submit(run, out / "reltol_1e-5", "1e-5")
        (normal, normal_points), (tight, tight_points) = normal_run.result(), tight_run.result()

    phase_step = max(abs(math.degrees(math.remainder(math.atan2(tight_points[k].imag, tight_points[k].real)
                                                     - math.atan2(normal_points[k].imag, normal_points[k].real),
                                                     2 * math.pi))) for k in normal_points)
    gain_step = max(abs(20 * math.log10(abs(tight_points[k]) / abs(normal_points[k]))) for k in normal_points)
    for name in ("phase_rms_deg", "gain_rms_db", "states_ok"):
        print(f"{name}: {normal[name]:.4f} at reltol 1e-4, {tight[name]:.4f} at 1e-5")
    print(f"phase_rms_difference_deg = {abs(tight['phase_rms_deg'] - normal['phase_rms_deg']):.4f}")
    print(f"gain_rms_difference_db = {abs(tight['gain_rms_db'] - normal['gain_rms_db']):.4f}")
    print(f"largest_state_phase_difference_deg = {phase_step:.4f}")
    print(f"largest_state_gain_difference_db = {gain_step:.4f}")
    if abs(tight["phase_rms_deg"] - normal["phase_rms_deg"]) > 0.05 or abs(tight["gain_rms_db"] - normal["gain_rms_db"]) > 0.01:
        print("reltol check: the two runs differ by more than 0.05 degree or 0.01 dB")
        sys.exit(1)


if __name__ == "__main__":
    main()
