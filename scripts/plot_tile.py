# Picture of the array tile
# Writes doc/array_tile.png from build/layout/array_tile.gds (run make layout first).
# KLayout's view is only reachable from Python, so this one script is not Tcl.

import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "array_tile.gds")
png = os.path.join(root, "doc", "array_tile.png")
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
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
for (layer, datatype), colour, name in layers:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5
    node.name = name
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
print(f"writing {png}")
view.save_image(png, 560, 880)
