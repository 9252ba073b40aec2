#!/usr/bin/env python3
"""Draws a PNG of one cell of a GDS file with the kit's layer colours (KLayout)."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, by the kit's GDS numbers: diffusion, poly, local interconnect, met1 to met4
# and their cuts. Wells and implants are left out so the wiring stays readable.
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (64, 20)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    for path in (args.gds, layers):
        if not os.path.isfile(path):
            sys.exit("layout_png: %s not found" % path)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit("layout_png: no cell %s in %s" % (args.cell, args.gds))
    view.cellview(index).cell = cell
    view.load_layer_props(layers)
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
