# ------------------------------------------------------------------------------
# snapshot.py   renders the core layout to a PNG
# ------------------------------------------------------------------------------
# Run with klayout -zz -r layout/snapshot.py -rd gds=GDS -rd png=PNG.

import os

import pya

# ------------------------------------------------------------------------------
# Layers shown, with fill colours
# ------------------------------------------------------------------------------
SHOWN = [
    ((64, 20), 0xd0d0a0, "nwell"),
    ((65, 20), 0x40b040, "diff"),
    ((65, 44), 0x80c080, "tap"),
    ((66, 20), 0xd04040, "poly"),
    ((66, 13), 0x802020, "poly resistor"),
    ((67, 20), 0xb070d0, "li"),
    ((68, 20), 0x4060e0, "met1"),
    ((69, 20), 0xe0a020, "met2"),
    ((70, 20), 0x20b0b0, "met3"),
    ((71, 20), 0x909090, "met4"),
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.clear_layers()
for (layer, datatype), colour, name in SHOWN:
    props = pya.LayerPropertiesNode()
    props.source = "%d/%d@1" % (layer, datatype)
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
# caption above the drawing
cellview = view.active_cellview()
layout = cellview.layout()
box = cellview.cell.bbox()
caption = layout.layer(255, 0)
text = pya.Text("bgr_core as drawn, make layout-png", pya.Trans(box.left, box.top + 2500))
text.size = 2000
cellview.cell.shapes(caption).insert(text)
props = pya.LayerPropertiesNode()
props.source = "255/0@1"
props.name = "caption"
props.frame_color = 0x000000
view.insert_layer(view.end_layers(), props)
view.set_config("apply-text-trans", "true")

view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 1400)
print("wrote %s" % os.path.abspath(png))
