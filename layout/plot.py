#!/usr/bin/env python3
# ==============================================================================
# plot.py  --  small PNG views of the drawn blocks
# ==============================================================================
"""python3 layout/plot.py GDSDIR OUTDIR"""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# ------------------------------------------------------------------------------
# Layers shown, bottom to top
# ------------------------------------------------------------------------------

LAYERS = [
    ((31, 0), "NWell", "#d8e8d0"),
    ((1, 0), "Activ", "#7fbf7f"),
    ((5, 0), "GatPoly", "#d04040"),
    ((28, 0), "SalBlock", "#e0a0a0"),
    ((33, 0), "EmWind", "#303030"),
    ((8, 0), "Metal1", "#4060c0"),
    ((10, 0), "Metal2", "#c0a030"),
    ((30, 0), "Metal3", "#a040a0"),
    ((50, 0), "Metal4", "#40a0a0"),
    ((67, 0), "Metal5", "#a0a0a0"),
    ((36, 0), "MIM", "#e08040"),
]


def draw(gds, png):
    top = gdstk.read_gds(str(gds)).top_level()[0]
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (x0, y0), (x1, y1) = top.bounding_box()
    width = 7.0
    figure, axes = plt.subplots(figsize=(width, max(2.6, 0.8 + width * (y1 - y0) / (x1 - x0))), dpi=110)
    for layer, name, colour in LAYERS:
        if layer in shapes:
            axes.add_collection(PolyCollection(shapes[layer], facecolors=colour, edgecolors="none",
                                               alpha=0.55, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um", pad=16)
    axes.legend(loc="lower center", bbox_to_anchor=(0.5, 1.0), fontsize=6, ncol=10, frameon=False)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    gds_dir, out_dir = Path(sys.argv[1]), Path(sys.argv[2])
    out_dir.mkdir(parents=True, exist_ok=True)
    for gds in sorted(gds_dir.glob("kw_*.gds")):
        draw(gds, out_dir / f"{gds.stem}.png")


if __name__ == "__main__":
    main()
