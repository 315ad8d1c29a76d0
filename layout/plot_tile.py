#!/usr/bin/env python3
"""Plot the drawn tile into doc/tile.png."""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawing order, bottom first, with fill colour and opacity
STYLE = [
    ((64, 20), "nwell", "#c8e6c9", 0.6),
    ((125, 44), "lvtn", "#fff59d", 0.4),
    ((65, 20), "diff", "#66bb6a", 0.8),
    ((65, 44), "tap", "#2e7d32", 0.8),
    ((66, 20), "poly", "#e53935", 0.7),
    ((67, 20), "li", "#8e24aa", 0.45),
    ((68, 20), "met1", "#1e88e5", 0.35),
    ((69, 20), "met2", "#fb8c00", 0.45),
]


def plot(gds, png):
    library = gdstk.read_gds(str(gds))
    top = library.top_level()[0]
    polygons = top.get_polygons()
    figure, axes = plt.subplots(figsize=(9, 4.2), dpi=110)
    for (layer, datatype), name, colour, alpha in STYLE:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    for label in top.labels:
        axes.annotate(label.text, label.origin, fontsize=6, color="black")
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title("bk_tile4, 4 by 4 cells")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/bk_tile4.gds")
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc/tile.png")
    plot(gds, png)
