# Picture of a drawn cell
# Writes doc/CELL.png from build/layout/CELL.gds (run make layout first), with the run named under it:
# python scripts/plot_layout.py CELL RUN
# KLayout's view is only reachable from Python, so this one script is not Tcl.

import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if len(sys.argv) != 3 or not sys.argv[2].strip():
    sys.exit("usage: plot_layout.py CELL RUN, where RUN names the run that drew the layout")
cell_name, run = sys.argv[1], sys.argv[2]
gds = os.path.join(root, "build", "layout", f"{cell_name}.gds")
png = os.path.join(root, "doc", f"{cell_name}.png")
if not os.path.exists(gds):
    sys.exit(f"error: {gds} is missing; run make layout")

# Show the layers that carry the structure, in fixed colours
layers = [
    ((64, 20), 0x2080ff, "nwell"),
    ((65, 20), 0x20c020, "diff"),
    ((66, 20), 0xe02020, "poly"),
    ((67, 20), 0xa0a000, "li1"),
    ((68, 20), 0x4040ff, "met1"),
    ((69, 20), 0xff40ff, "met2"),
    ((70, 20), 0x00a0a0, "met3"),
    ((255, 0), 0x000000, "caption"),
]

view = lay.LayoutView(True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
index = view.load_layout(gds, True)
view.max_hier()

# Write the run's name under the tile, after dropping the tile's own labels from the copy in memory
layout = view.cellview(index).layout()
for cell in layout.each_cell():
    for layer in layout.layer_indexes():
        shapes = cell.shapes(layer)
        for label in list(shapes.each(db.Shapes.STexts)):
            shapes.erase(label)
top = view.cellview(index).cell
box = top.dbbox()
caption = layout.layer(255, 0)
height = max(box.width(), box.height()) / 60
text = db.DText(f"run: {run}", db.DTrans(box.left, box.bottom - 1.5 * height))
text.size = height
top.shapes(caption).insert(text)
view.set_config("default-text-size", str(height))
for (layer, datatype), colour, name in layers:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    # Draw the metals as outlines, so that the devices under them stay visible
    node.dither_pattern = 1 if name.startswith("met") else 5
    node.name = name
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()

# Size the picture to the cell's shape, at most 900 pixels along its longer side
box = top.dbbox()
scale = 900 / max(box.width(), box.height() * 1.15)
print(f"writing {png}")
view.save_image(png, max(480, round(box.width() * scale)), max(200, round(box.height() * 1.15 * scale)))
