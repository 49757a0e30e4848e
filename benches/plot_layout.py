#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py: PNG of a drawn cell from its built GDS
# ---------------------------------------------------------------------------
"""Usage: plot_layout.py CELL.gds OUTPUT.png

Draws every layer with the kit's KLayout layer colours, flattened, with the
cell's outline and a micrometre grid.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

PIXELS = 720


def main(gds, output):
    if not os.path.isfile(gds):
        raise SystemExit(f"plot_layout.py: no {gds}; run 'make layout' first")
    root = os.environ.get("PDK_ROOT", "")
    properties = os.path.join(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(properties):
        raise SystemExit("plot_layout.py: no sky130A layer properties under $PDK_ROOT")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "true")
    view.set_config("grid-show-ruler", "true")
    view.load_layout(gds)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # wells and implants hide the devices, so they stay out of the picture
    hidden = {64, 93, 94, 95, 81, 235, 236}
    for node in view.each_layer():
        if node.source_layer in hidden:
            node.visible = False

    box = view.box()
    height = int(PIXELS * box.height() / box.width()) if box.width() else PIXELS
    view.save_image(output, PIXELS, max(height, 200))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py CELL.gds OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
