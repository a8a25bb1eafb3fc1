import os

import pya

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")  # noqa: F821
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 580)  # noqa: F821
