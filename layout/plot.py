#!/usr/bin/env python3
"""Draw a GDS of the DAC array as a PNG, a few layers in their own colours."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# lowest first, so the top plates lie over the bottom plates
LAYERS = [
    ((1, 0), "Activ (substrate tie)", "#2e7d32", 1.0),
    ((30, 0), "Metal3 (bus tracks)", "#ef6c00", 0.6),
    ((50, 0), "Metal4", "#8d6e63", 0.25),
    ((67, 0), "Metal5 (bottom plates, ground)", "#9e9e9e", 0.6),
    ((36, 0), "MIM", "#c62828", 0.8),
    ((126, 0), "TopMetal1 (top plates, ground)", "#1565c0", 0.45),
    ((134, 0), "TopMetal2", "#6a1b9a", 0.8),
]


def main():
    source, target = sys.argv[1], sys.argv[2]
    cell = gdstk.read_gds(source).top_level()[0]
    figure, axes = plt.subplots(figsize=(7, 7.6), dpi=110)
    handles = []
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("sar_dac as drawn (make layout-png)")
    axes.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.08), ncol=2, fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
