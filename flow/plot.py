# klayout -zz -rd gds=build/flow/results/sky130hd/ratio_ctrl/base/6_final.gds -rd png=doc/ratio_ctrl_layout.png -r flow/plot.py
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
view.save_image(png, 900, 900)
