# ==============================================================================
# render.py  PNG of a GDS cell through KLayout
# ==============================================================================
import sys

import klayout.db as db
import klayout.lay as lay

gds, cell, png = sys.argv[1:4]
width = int(sys.argv[4]) if len(sys.argv) > 4 else 1000

# Layers shown, as GDS layer/datatype and colour
LAYERS = [
    ((64, 20), 0x80c080),   # nwell
    ((65, 20), 0x40a040),   # diff
    ((66, 20), 0xd04040),   # poly
    ((67, 20), 0x8080ff),   # li
    ((68, 20), 0x4060ff),   # met1
    ((69, 20), 0xe0a000),   # met2
    ((70, 20), 0x00b0b0),   # met3
    ((89, 44), 0xa000a0),   # capm
    ((71, 20), 0xa0a0a0),   # met4
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.select_cell(view.active_cellview().layout().cell(cell).cell_index(), 0)
view.clear_layers()
for (layer, datatype), colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if layer == 71 else 0
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
box = view.box()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
