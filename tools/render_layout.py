import os

import pya

WIDTH, HEIGHT = 1400, 800

layout_file = globals().get("gds", "build/gds/core.gds")
image_file = globals().get("png", "doc/core_layout.png")
width = int(globals().get("width", WIDTH))
height = int(globals().get("height", HEIGHT))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(layout_file, True)

# The kit's layer colours where the PDK is installed
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)

view.max_hier()
view.zoom_fit()
view.save_image(image_file, width, height)
