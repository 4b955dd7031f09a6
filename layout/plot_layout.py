# ============================================================================
# plot_layout.py : picture of the drawn cores for the documents
# ============================================================================
"""Render the top cells of GDS files side by side to a PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Implants, markers and cuts are hidden so that the wiring stays legible.
SHOWN = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (65, 44): "tap",
    (66, 20): "poly",
    (67, 20): "li1",
    (68, 20): "met1",
    (69, 20): "met2",
    (70, 20): "met3",
    (68, 5): "met1 label",
    (69, 5): "met2 label",
    (70, 5): "met3 label",
}


GAP = 8.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--layers", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args()

    # one layout holding every cell, placed left to right on a common bottom edge
    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("sheet")
    x = 0.0
    for path in args.gds:
        source = db.Layout()
        source.read(path)
        cell = sheet.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "false")
    view.set_config("default-text-size", "1.2")
    view.show_layout(sheet, True)
    view.active_cellview().cell = top
    view.max_hier()
    view.load_layer_props(args.layers)

    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN

    # Labels on the right edge run past each cell, so that side gets more room.
    box = top.dbbox()
    box = db.DBox(box.left - 0.5, box.bottom - 0.5, box.right + 2.5, box.top + 1.5)
    view.zoom_box(box)
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
