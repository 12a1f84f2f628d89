#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------------------
# column_layout.py: picture of the drawn column from its GDS
# ------------------------------------------------------------------------------------------------------------
# Turned on its side (bitlines left to right) so that the 8 x 87 um column stays legible.
"""Usage (after make layout, the Python with klayout): $PYTHON_EXE doc/plots/column_layout.py"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
GDS = os.path.join(ROOT, "build", "layout", "sram_column.gds")
PNG = os.path.join(ROOT, "doc", "plots", "sram_column.png")
# (layer, datatype, colour, name) of the SKY130 layers worth seeing
LAYERS = [(64, 20, 0xC8E6C9, "nwell"), (65, 20, 0x4CAF50, "diff"), (66, 20, 0xE53935, "poly"),
          (67, 20, 0x90A4AE, "li1"), (68, 20, 0x1E88E5, "met1"), (69, 20, 0xAB47BC, "met2"),
          (70, 20, 0xFFB300, "met3"), (89, 44, 0x6D4C41, "capm"), (71, 20, 0x26C6DA, "met4")]


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS}: no layout (run make layout first)")
    layout = db.Layout()
    layout.read(GDS)
    top = layout.top_cell()
    if top is None or top.name != "sram_column":
        sys.exit("the GDS's top cell is not sram_column")
    top.transform(db.Trans(db.Trans.R90))
    tmp = os.path.join(ROOT, "build", "layout", "sram_column_r90.gds")
    layout.write(tmp)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(tmp, False)
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if name in ("nwell", "met3") else 5
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1800, 260)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
