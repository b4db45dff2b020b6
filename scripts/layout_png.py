#!/usr/bin/env python3
"""Draws a PNG of a drawn cell from its GDS, with the PDK's layer colours (runs under $PYTHON_EXE)."""

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers of the devices and the first metals; implants, markers and labels would hide them
SHOWN = {"nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "capm", "via3", "met4"}


def draw(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for layer in view.each_layer():
        name = layer.name or ""
        layer.visible = name.split(".")[0] in SHOWN and ".drawing" in name
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(int(width * box.height() / box.width()), 200)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)


def main(gds, png):
    draw(pathlib.Path(gds), pathlib.Path(png))
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]) if len(sys.argv) == 3 else 2)
