#!/usr/bin/env python3
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# LAYERS DRAWN, BOTTOM FIRST
LAYERS = [
    ((64, 20), "nwell", "#c8e6c9", 1.0),
    ((65, 44), "tap", "#8d6e63", 1.0),
    ((65, 20), "diff", "#66bb6a", 1.0),
    ((66, 20), "poly", "#e53935", 0.55),
    ((67, 20), "li1", "#7e57c2", 0.5),
    ((68, 20), "met1", "#1e88e5", 0.45),
    ((69, 20), "met2", "#fb8c00", 0.6),
    ((89, 44), "capm", "#90a4ae", 0.5),
]


def main(gds, target):
    cell = gdstk.read_gds(gds).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(7, 7 * (y1 - y0) / (x1 - x0) + 0.6), dpi=90)
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    for label in cell.labels:
        axes.text(*label.origin, label.text, fontsize=4.5, rotation=90, ha="center", va="center")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, generated from {gds} by scripts/plot_layout.py", fontsize=8)
    axes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0), frameon=False)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
