# ------------------------------------------------------------------------------
# plot_layout.py    Generates the PNG view of a drawn GDS
# ------------------------------------------------------------------------------
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, stipple (KLayout's built-in patterns; 1 is hollow)
STYLE = [
    ("64/18", 0x9090ff, 1),     # dnwell
    ("64/20", 0xb0b0ff, 9),     # nwell
    ("75/20", 0xffa000, 1),     # hvi
    ("65/20", 0x00b000, 0),     # diff
    ("65/44", 0x006000, 0),     # tap
    ("66/20", 0xe00000, 0),     # poly
    ("68/20", 0x2060ff, 10),    # met1
    ("69/20", 0xe040a0, 10),    # met2
    ("70/20", 0x00a0a0, 1),     # met3
    ("86/20", 0x8000c0, 1),     # rpm
    ("89/44", 0x505050, 1),     # capm
    ("71/20", 0xc08000, 0),     # met4
]

source, target = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

view = lay.LayoutView()
index = view.load_layout(source, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for layer, colour, stipple in STYLE:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)
view.max_hier()

# Render the cell's own box, because the view has no window to fit.
box = view.cellview(index).cell.dbbox().enlarged(2.0, 2.0)
height = round(width * box.height() / box.width())
view.save_image_with_options(target, width, height, 0, 0, 0, box, False)
