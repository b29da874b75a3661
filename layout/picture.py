"""Picture of a GDS layout: python3 layout/picture.py build/layout/sbpa_core.gds doc/sbpa_core_layout.png"""
import sys

import klayout.lay as lay

# layer, colour: diffusion, tap, poly, li, metal 1 to 5, MIM
LAYERS = [((65, 20), 0x30a030), ((65, 44), 0x90a030), ((66, 20), 0xd03030), ((67, 20), 0x9090ff),
          ((68, 20), 0x3050ff), ((69, 20), 0xc040c0), ((70, 20), 0x10a0a0), ((71, 20), 0xe08010),
          ((72, 20), 0x60c0ff), ((89, 44), 0x707070)]

source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(source, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = "%d/%d@1" % (layer, datatype)
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
width = 1400
view.save_image(target, width, int(width * box.height() / box.width()))
