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


def find(name):
    if name in CORNERS:
        return CORNERS[name]
    if name in STRESS:
        return STRESS[name]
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
