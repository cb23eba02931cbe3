#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot.py    PNG pictures of the drawn cell and array
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Only the drawing layers are shown; pins and texts would hide the wiring.
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0),
         (49, 0), (50, 0), (66, 0), (67, 0)}

PICTURES = [
    ("sirten_bitcell.gds", "layout_bitcell.png", 600, 740),
    ("sirten_array.gds", "layout_array.png", 800, 980),
]


def picture(gds, png, width, height):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if PROPERTIES.exists():
        view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc")
    target.mkdir(parents=True, exist_ok=True)
    for gds, png, width, height in PICTURES:
        picture(source / gds, target / png, width, height)


if __name__ == "__main__":
    main()
