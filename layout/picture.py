# generates doc/core_layout.png from the drawn core, with the kit's layer colours
import os

import pya

gds = os.environ.get("CORE_GDS", "build/gds/bosc_core.gds")
png = os.environ.get("CORE_PNG", "doc/core_layout.png")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
