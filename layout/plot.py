# klayout -zz -rd gds=build/gds/ratio_core.gds -rd png=doc/ratio_core.png [-rd width=900 -rd height=1400] -r layout/plot.py
import os

import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, int(globals().get("width", 900)), int(globals().get("height", 1400)))
