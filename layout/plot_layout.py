#!/usr/bin/env python3
# ============================================================================
# plot_layout.py: picture of a drawn layout for the datasheet
# ============================================================================

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                       # noqa: E402
from matplotlib.collections import PolyCollection    # noqa: E402

# drawn layer, colour, opacity, lowest first
LAYERS = [
    ((64, 20), "#c8e6c9", 0.6, "n-well"),
    ((65, 44), "#a5d6a7", 0.9, "tap"),
    ((65, 20), "#66bb6a", 0.9, "diffusion"),
    ((66, 20), "#e57373", 0.9, "poly"),
    ((67, 20), "#ce93d8", 0.5, "li"),
    ((68, 20), "#64b5f6", 0.5, "met1"),
    ((69, 20), "#ffb74d", 0.6, "met2"),
    ((70, 20), "#8d6e63", 0.7, "met3"),
]


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    library = gdstk.read_gds(sys.argv[1])
    top = library.top_level()[0]
    polygons = top.get_polygons()
    (x0, y0), (x1, y1) = top.bounding_box()

    figure, axes = plt.subplots(figsize=(11, 11 * (y1 - y0) / (x1 - x0) + 0.8), dpi=110)
    for (layer, datatype), colour, alpha, name in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == (layer, datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))
    for label in top.labels:
        axes.annotate(label.text, label.origin, fontsize=8, ha="center", va="center",
                      bbox={"boxstyle": "round", "fc": "white", "ec": "black", "lw": 0.5})

    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    axes.set_title(f"{top.name}, {x1 - x0:.1f} um x {y1 - y0:.1f} um", fontsize=9)
    figure.tight_layout()
    figure.savefig(sys.argv[2], bbox_inches="tight")
    return 0


if __name__ == "__main__":
    sys.exit(main())
