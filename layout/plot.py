"""Writes the picture of the column layout from the built GDS files.

Usage: plot.py COLUMN_GDS ABUTTED_GDS PNG
"""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour, KLayout stipple (0 solid, 1 hollow)
LAYERS = [
    ((64, 20), 0x909090, 1),   # nwell
    ((65, 20), 0x2e9e2e, 0),   # diff
    ((66, 20), 0xd02020, 0),   # poly
    ((67, 20), 0x9040c0, 0),   # li
    ((68, 20), 0x2060e0, 1),   # met1
    ((69, 20), 0xe08020, 1),   # met2
    ((70, 20), 0x108080, 1),   # met3
    ((89, 44), 0xc0a000, 1),   # capm
    ((71, 20), 0xe02090, 1),   # met4
]
GAP_UM = 2.0
WIDTH_PX = 700
HEIGHT_PX = 1600


def main(column_gds, abutted_gds, png):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pictures")
    x = 0.0
    for path in (column_gds, abutted_gds):
        source = db.Layout()
        source.read(path)
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, 0)))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = "pictures"
    view.clear_layers()
    for (number, datatype), colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH_PX, HEIGHT_PX)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
