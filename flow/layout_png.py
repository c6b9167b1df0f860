#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_png.py  picture of the routed logic
# ------------------------------------------------------------------------------
"""Draws the flow's routed GDS into a small PNG with KLayout's Python module.

Run with $PYTHON_EXE, which has the module:
    $PYTHON_EXE flow/layout_png.py build/flow/orfs doc/plots/logic_layout.png
"""

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

DESIGN = "asap7/cueva_ctrl/base"
SIZE = 600
COLOURS = {"M1": 0x4060ff, "M2": 0xff4040, "M3": 0x40d040, "M4": 0xffd020, "M5": 0xd040ff, "M6": 0x40e0e0,
           "M7": 0xffffff}


def main(work, png):
    gds = pathlib.Path(work) / "results" / DESIGN / "6_final.gds"
    properties = pathlib.Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for path in (gds, properties):
        if not path.is_file():
            raise SystemExit(f"layout_png.py: no {path}")

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    # metal layers only, so the routing reads at this size
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        words = node.name.split()
        metal = [word for word in words if word in COLOURS]
        node.visible = "drawing" in words and bool(metal)
        if node.visible:
            node.fill_color = node.frame_color = COLOURS[metal[0]]
            node.dither_pattern = 1
        layers.next()

    view.zoom_fit()
    view.save_image(str(png), SIZE, SIZE)
    print(f"layout_png.py: wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
