# picture of the drawn comparator, for the block's description
#   klayout -zz -rd gds=build/layout/mb_comparator.gds -rd png=doc/mb_comparator_layout.png -r layout/plot.py

import pya

# layer, colour, fill pattern (0 solid, 1 hollow), drawn in this order
LAYERS = [
    ((64, 20), 0xd8d0a0, 1, "nwell"),
    ((65, 20), 0x40a040, 0, "diff"),
    ((65, 44), 0x208020, 0, "tap"),
    ((66, 20), 0xd03030, 0, "poly"),
    ((67, 20), 0x9060c0, 0, "li1"),
    ((68, 20), 0x3060d0, 0, "met1"),
    ((69, 20), 0xd0a020, 0, "met2"),
    ((70, 20), 0x20b0b0, 0, "met3"),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, pattern, name in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
view.save_image(png, 420, 900)
