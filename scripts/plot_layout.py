"""Writes doc/layout.png, a picture of the drawn core, from build/gds/blevreg_core.gds (make layout)."""
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/blevreg_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"

# LAYERS SHOWN, GDS layer/datatype and colour
LAYERS = [
    ("64/20", 0xd0e8d0),  # nwell
    ("65/20", 0x30a030),  # diff
    ("65/44", 0x208080),  # tap
    ("66/20", 0xd02020),  # poly
    ("67/20", 0x8040c0),  # li1
    ("68/20", 0x2060d0),  # met1
    ("69/20", 0xd09020),  # met2
    ("70/20", 0x20b0b0),  # met3
    ("89/44", 0x603020),  # capm
]

view = lay.LayoutView()
view.load_layout(gds, True)
view.clear_layers()
for spec, colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = spec
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 860)
