import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawing order, bottom layer first
LAYERS = [
    ((65, 20), "diff", "#2e8b57"),
    ((65, 44), "tap", "#8fbc8f"),
    ((66, 20), "poly", "#d62728"),
    ((67, 20), "li1", "#9467bd"),
    ((68, 20), "met1", "#1f77b4"),
    ((69, 20), "met2", "#ff7f0e"),
    ((70, 20), "met3", "#8c564b"),
    ((89, 44), "capm", "#e377c2"),
    ((71, 20), "met4", "#17becf"),
]


def draw(axes, polygons, window, title):
    x0, y0, x1, y1 = window
    for layer, name, colour in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == layer]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title, fontsize=10)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--title", required=True)
    parser.add_argument("--detail", type=float, default=102.0, help="width of the detail panel from the left edge, um")
    args = parser.parse_args()

    cell = gdstk.read_gds(args.gds).top_level()[0]
    polygons = cell.get_polygons()
    (x0, y0), (x1, y1) = cell.bounding_box()

    # whole cell above, its left end below
    figure, (whole, detail) = plt.subplots(2, 1, figsize=(12, 9), dpi=100,
                                           gridspec_kw={"height_ratios": [1, 2.2]})
    draw(whole, polygons, (x0, y0, x1, y1), args.title)
    draw(detail, polygons, (x0, y0, x0 + args.detail, y1), "first slice (I+)")
    detail.legend(loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=len(LAYERS), fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
