#!/usr/bin/env python3
"""Write a PNG of a drawn block from the GDS that `make layout` builds. Run with $PYTHON_EXE (klayout module)."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ("nwell", 64, 20, 0xE0E0A0),
    ("diff", 65, 20, 0x40A040),
    ("poly", 66, 20, 0xD03030),
    ("li1", 67, 20, 0x9060C0),
    ("m1", 68, 20, 0x3060FF),
    ("m2", 69, 20, 0x20B0B0),
    ("m3", 70, 20, 0xD07020),
    ("capm", 89, 44, 0x909090),
    ("m4", 71, 20, 0xC02080),
]


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = 0xFF000000 | colour
        props.frame_color = 0xFF000000 | colour
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render_layout.py CELL.gds CELL_layout.png")
    render(Path(sys.argv[1]), Path(sys.argv[2]))
