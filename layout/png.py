import os

import pya

WIDTH = 800

# drawn layers in painting order: fill colour, stipple (0 solid, 1 hollow, 5 and 9 light hatches)
LAYERS = [
    ((64, 20), 0xb0b0b0, 1),
    ((65, 44), 0x4f9a3a, 0),
    ((65, 20), 0xa8dca0, 0),
    ((66, 20), 0xd03030, 0),
    ((68, 20), 0x3060d0, 5),
    ((69, 20), 0xe09020, 9),
    ((70, 20), 0x10a0a0, 5),
    ((71, 20), 0x903ca0, 1),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "2")
view.load_layout(gds, False)
view.clear_layers()

cell_view = view.active_cellview()
for (layer, datatype), colour, stipple in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = stipple
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)

for layer, datatype in ((69, 5), (70, 5), (71, 5)):
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.frame_color = 0x000000
    view.insert_layer(view.end_layers(), properties)

view.max_hier()
box = cell_view.cell.dbbox().enlarged(4.0, 2.0)
view.zoom_box(box)
height = int(WIDTH * box.height() / box.width())
view.save_image(png, WIDTH, height)
print(f"{png}: {WIDTH} x {height}, {os.path.getsize(png)} bytes")
