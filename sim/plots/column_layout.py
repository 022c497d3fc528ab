#!/usr/bin/env python3
"""Draws doc/column_layout.png from the built column (make layout), in the kit's layer colours.

The column is drawn on its side, sense amplifier on the left and precharge on the right, so that it
reads along the page; below it, four bitcells of the array at a larger scale.
"""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
# layers shown: wells, diffusion, poly, contacts, metal 1 to 4 and their vias
SHOWN = {(31, 0), (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (14, 0)}


def render(gds, box, width, height, out):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT / "sg13g2.lyp"))
    for layer in view.each_layer():
        info = (layer.source_layer, layer.source_datatype)
        layer.visible = info in SHOWN
    view.max_hier()
    view.zoom_box(box)
    view.save_image(str(out), width, height)
    return index


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "dubhe_column.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "column_layout.png"))
    args = parser.parse_args(argv)
    gds = Path(args.gds)
    if not gds.exists():
        sys.exit(f"{gds} is missing: run make layout first")

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("dubhe_column")
    if top is None:
        sys.exit(f"{gds} holds no cell dubhe_column")
    bbox = top.dbbox()

    work = Path(args.out).with_suffix("")
    whole = work.with_name(work.name + "_whole.png")
    cells = work.with_name(work.name + "_cells.png")
    turned = work.with_name(work.name + "_turned.gds")

    # a copy turned by 90 degrees, so that the column lies along the page
    sideways = layout.create_cell("dubhe_column_sideways")
    sideways.insert(db.DCellInstArray(top.cell_index(), db.DCplxTrans(1, 270, False, 0, 0)))
    layout.write(str(turned))
    turned_box = sideways.dbbox()
    render(turned, turned_box, 1400, int(1400 * turned_box.height() / turned_box.width()) + 10, whole)
    # four bitcells around the middle of the array, the whole width of the column
    middle = db.DBox(bbox.left, 44.0, bbox.right, 48.8)
    render(gds, middle, 720, 600, cells)
    turned.unlink()

    # stack the two pictures into one PNG
    from PIL import Image  # noqa: PLC0415
    top_image, bottom_image = Image.open(whole), Image.open(cells)
    sheet = Image.new("RGB", (max(top_image.width, bottom_image.width), top_image.height + bottom_image.height + 20), "white")
    sheet.paste(top_image, (0, 0))
    sheet.paste(bottom_image, ((sheet.width - bottom_image.width) // 2, top_image.height + 20))
    # as a palette image: the layers give about a dozen colours, and RGB would double the file
    sheet.quantize(colors=32).save(args.out, optimize=True)
    whole.unlink()
    cells.unlink()


if __name__ == "__main__":
    sys.exit(main())
