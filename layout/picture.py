"""Plots build/layout/doubler.gds into doc/doubler_layout.png from its flattened polygons."""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# drawn in this order, lowest first
LAYERS = [
    ((31, 0), "NWell", "#c8e6c9", 1.0),
    ((32, 0), "nBuLay", "#9575cd", 0.35),
    ((44, 0), "ThickGateOx", "#fff59d", 0.5),
    ((1, 0), "Activ", "#43a047", 0.8),
    ((14, 0), "pSD", "#ef9a9a", 0.5),
    ((5, 0), "GatPoly", "#d32f2f", 0.9),
    ((8, 0), "Metal1", "#1e88e5", 0.5),
    ((10, 0), "Metal2", "#8e24aa", 0.45),
    ((30, 0), "Metal3", "#fb8c00", 0.55),
    ((67, 0), "Metal5", "#90a4ae", 0.45),
    ((36, 0), "MIM", "#5d4037", 0.25),
    ((126, 0), "TopMetal1", "#ffca28", 0.25),
]


def draw(axes, flat, window, title):
    handles = []
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in flat.polygons
                  if polygon.layer == layer and polygon.datatype == datatype]
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))
    x0, y0, x1, y1 = window
    for label in flat.labels:
        inside = x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1
        if label.texttype == 25 and inside:
            axes.text(*label.origin, label.text, fontsize=6, ha="center", va="center")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_title(title, fontsize=8)
    return handles


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "layout" / "doubler.gds"
    png = Path(argv[2]) if len(argv) > 2 else ROOT / "doc" / "doubler_layout.png"

    top = gdstk.read_gds(str(gds)).top_level()[0]
    flat = top.copy(top.name + "_flat").flatten()
    (x0, y0), (x1, y1) = top.bounding_box()

    # the whole cell, and its device column between the flying capacitors
    figure, (whole, column) = plt.subplots(1, 2, figsize=(8.0, 4.6), dpi=110, gridspec_kw={"width_ratios": [1.5, 1]})
    handles = draw(whole, flat, (x0 - 2, y0 - 2, x1 + 2, y1 + 2), f"doubler, {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    draw(column, flat, (-17, 28, 17, 92), "device column")
    whole.set_ylabel("y (um)")
    column.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    print(f"{png}: {png.stat().st_size / 1024:.0f} kB")


if __name__ == "__main__":
    main(sys.argv)
