#!/usr/bin/env python3
"""Writes a PNG of a drawn or routed layout with the PDK's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# fill and boundary layers hide the devices in a small picture
HIDDEN = {"Activ.filler", "GatPoly.filler", "Metal1.filler", "Metal2.filler", "Metal3.filler", "Metal4.filler",
          "Metal5.filler", "TopMetal1.filler", "TopMetal2.filler", "prBoundary.boundary"}


def top_cell(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise SystemExit(f"no cell {name} in the layout")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{len(tops)} top cells; name one with --cell")
    return tops[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--title")
    args = parser.parse_args()

    if not Path(args.gds).is_file():
        raise SystemExit(f"{args.gds} does not exist")
    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"{LAYER_PROPERTIES} does not exist")

    layout = db.Layout()
    layout.read(args.gds)
    cell = top_cell(layout, args.cell)
    box = cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    for layer in view.each_layer():
        if layer.source_name in HIDDEN or layer.name in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {cell.name} {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    sys.exit(main())
