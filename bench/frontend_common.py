import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flock import corners, measure, spice  # noqa: E402

BUILD = ROOT / "build" / "frontend"
ALL_CORNERS = list(corners.CORNERS) + list(corners.STRESS)


class CheckError(RuntimeError):
    pass


def columns(path, names):
    """wrdata columns by name; wrdata repeats the time column before every vector."""
    rows = spice.read_table(path)
    width = 2 * len(names)
    if any(len(row) != width for row in rows):
        raise CheckError(f"{path} does not hold {len(names)} vectors")
    time = [row[0] for row in rows]
    return time, {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(names)}


def corner_list(description):
    """Corners named on the command line (default: the sign-off and the stress corners), each checked."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("corners", nargs="*", default=ALL_CORNERS)
    names = parser.parse_args().corners
    for name in names:
        corners.find(name)
    return names


def each_corner(check, names):
    """check(corner) for every corner, two ngspice runs at a time."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(check, names))


def blocks():
    return spice.cells("cgm_bias", "cg_lna", "mixer", "gm_stage")
