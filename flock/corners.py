import os
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"


# SIGN-OFF CORNERS
CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 27),
    "ss_cold": Corner("ss_cold", "ss", 1.62, -40, "high", "high"),
    "ff_hot": Corner("ff_hot", "ff", 1.98, 125, "low", "low"),
}

# STRESS CORNERS
# Low supply with hot silicon is allowed by the operating range but not paired by the sign-off corners.
STRESS = {
    "ss_hot_low": Corner("ss_hot_low", "ss", 1.62, 125, "high", "high"),
    "ff_hot_low": Corner("ff_hot_low", "ff", 1.62, 125, "low", "low"),
    "ss_hot_low_rlow": Corner("ss_hot_low_rlow", "ss", 1.62, 125, "low", "low"),
    "ff_hot_low_rhigh": Corner("ff_hot_low_rhigh", "ff", 1.62, 125, "high", "high"),
}

# CROSSING CORNERS
# Every pairing of process, supply and temperature extremes that the sign-off corners leave out. The
# skewed processes take typical passives. Slow silicon with low R and C runs cold at 1.62 V, where the
# gm-stage tails and the CG sink have the least headroom and low R raises their current. Fast silicon
# with high R and C runs hot at 1.98 V, where the constant-gm current is lowest and R_CG C_BB longest
# against the fastest gate edges.
CROSSINGS = {
    "ss_cold": CORNERS["ss_cold"],
    "ff_hot_low": STRESS["ff_hot_low"],
    "sf_low_cold": Corner("sf_low_cold", "sf", 1.62, -40),
    "sf_low_hot": Corner("sf_low_hot", "sf", 1.62, 125),
    "sf_high_cold": Corner("sf_high_cold", "sf", 1.98, -40),
    "sf_high_hot": Corner("sf_high_hot", "sf", 1.98, 125),
    "fs_low_cold": Corner("fs_low_cold", "fs", 1.62, -40),
    "fs_low_hot": Corner("fs_low_hot", "fs", 1.62, 125),
    "fs_high_cold": Corner("fs_high_cold", "fs", 1.98, -40),
    "fs_high_hot": Corner("fs_high_hot", "fs", 1.98, 125),
    "ss_cold_rlow": Corner("ss_cold_rlow", "ss", 1.62, -40, "low", "low"),
    "ff_hot_rhigh": Corner("ff_hot_rhigh", "ff", 1.98, 125, "high", "high"),
}


def find(name):
    if name in CORNERS:
        return CORNERS[name]
    if name in STRESS:
        return STRESS[name]
    if name in CROSSINGS:
        return CROSSINGS[name]
    raise KeyError(f"no corner named {name}")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise RuntimeError(f"kit models not found under {combined}")
    return combined


def header(corner, seed=None):
    """Model cards, temperature and vdd of a corner, as the sign-off runs load them."""
    combined = kit_root()
    corner = find(corner) if isinstance(corner, str) else corner
    rescap = f"res_{corner.res}__cap_{corner.cap}"
    res_name = "nom" if corner.res == "typical" else corner.res
    cap_name = "nom" if corner.cap == "typical" else corner.cap
    mismatch = 1 if seed is not None else 0
    lines = [
        f"* {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C, res {corner.res}, cap {corner.cap}",
        f".param MC_MM_SWITCH={mismatch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    continuous = combined / "continuous"
    lines += [f".include {continuous}/parameters_fet_{corner.process}.spice",
              f".include {continuous}/parameters_res_{res_name}.spice",
              f".include {continuous}/parameters_cap_{cap_name}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [f".include {combined}/corners/{corner.process}.spice",
              f".include {combined}/corners/{corner.process}/specialized_cells.spice",
              f".include {combined}/rescap/{rescap}.spice",
              f".include {combined}/rescap/{rescap}__lin.spice",
              f".option seed={seed or 1}",
              f".temp {corner.temp}",
              f".param vdd={corner.vdd}"]
    return "\n".join(lines) + "\n"
