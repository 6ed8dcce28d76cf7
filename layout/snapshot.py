#!/usr/bin/env python3
import argparse

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour, stipple
STYLE = [
    (31, 0, 0x9ad0ff, 2), (1, 0, 0x00c000, 5), (5, 0, 0xff0000, 5), (8, 0, 0x3050ff, 9),
    (10, 0, 0xd0a000, 10), (30, 0, 0xc040c0, 11), (67, 0, 0x808080, 12), (36, 0, 0x606060, 1),
    (126, 0, 0xff8000, 13), (128, 0, 0xa00000, 1),
]

parser = argparse.ArgumentParser(description="writes a PNG of a GDS cell, or of several stacked from the top down")
parser.add_argument("gds", nargs="+")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=900)
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
if len(args.gds) == 1:
    index = view.load_layout(args.gds[0], False)
else:
    stack = db.Layout()
    top = stack.create_cell("cells")
    y = 0.0
    for path in args.gds:
        layout = db.Layout()
        layout.read(path)
        cell = stack.create_cell(layout.top_cell().name)
        cell.copy_tree(layout.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(-box.left, y - box.top)))
        y -= box.height() + 10.0
    index = view.show_layout(stack, False)
view.clear_layers()
for layer, datatype, colour, stipple in STYLE:
    node = lay.LayerPropertiesNode()
    node.source = "%d/%d@1" % (layer, datatype)
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)
view.max_hier()
box = view.cellview(index).layout().top_cell().dbbox()
box = box.enlarged(db.DVector(box.width() * 0.01, box.width() * 0.01))
height = int(args.width * box.height() / box.width())
view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)
