# Generates a layout picture for the docs, such as doc/tap_array.png from build/layout/tap_array.gds.
# klayout -zz -r layout/render.py -rd gds=build/layout/tap_array.gds -rd png=doc/tap_array.png [-rd width=2400 -rd height=840]

import os

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# the layers that show the floorplan; fill layers and markers stay hidden
SHOWN = {(1, 0), (5, 0), (31, 0), (14, 0), (128, 0), (8, 0), (10, 0), (30, 0)}

view = lay.LayoutView()
view.load_layout(gds, False)  # noqa: F821 (set by klayout -rd)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
size = [int(globals().get(name, default)) for name, default in (("width", 2400), ("height", 840))]
view.save_image_with_options(png, size[0], size[1], 0, 0, 0, db.DBox(), False)  # noqa: F821
