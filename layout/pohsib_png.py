import os

import pya

GDS = "build/gds/pohsib.gds"
PNG = "doc/pohsib_layout.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# drawn layers and the pins; markers, texts and the oxide would hide the devices
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (36, 0),
         (50, 0), (67, 0), (126, 0), (128, 0), (10, 2), (30, 2), (67, 2)}

view = pya.LayoutView()
view.load_layout(GDS, PROPERTIES, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
iterator = view.begin_layers()
while not iterator.at_end():
    layer = iterator.current()
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    iterator.next()
view.zoom_fit()
view.save_image_with_options(PNG, 1600, 360, 0, 0, 0, pya.DBox(), False)
