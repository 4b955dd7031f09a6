# ============================================================================
# plot_layout.py : picture of the drawn core for the documents
# ============================================================================
"""Render a GDS cell to a PNG with the kit's layer colours."""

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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--layers", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "false")
    view.set_config("default-text-size", "1.2")
    view.load_layout(args.gds)
    view.max_hier()
    view.load_layer_props(args.layers)

    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN

    # Labels on the right edge run past the cell, so that side gets more room.
    box = view.active_cellview().cell.dbbox()
    box = db.DBox(box.left - 0.5, box.bottom - 0.5, box.right + 2.5, box.top + 0.5)
    view.zoom_box(box)
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
