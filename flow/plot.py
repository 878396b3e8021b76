#!/usr/bin/env python3
# ==============================================================================
# plot.py  --  PNG view of the routed kw_ctrl
# ==============================================================================
"""$PYTHON_EXE flow/plot.py GDS PNG"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

PIXELS = 640
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        sys.exit(f"plot: {gds} is missing")
    if not LAYERS.is_file():
        sys.exit(f"plot: {LAYERS} is missing")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), PIXELS, PIXELS, 1, 1, 0, view.box(), False)


if __name__ == "__main__":
    main()
