# klayout -zz -r layout/plot_cpdac.py -rd gds=build/layout/cpdac.gds -rd png=doc/plots/cpdac_layout.png
import os
import sys

import pya

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 1400

gds = globals().get("gds", "build/layout/cpdac.gds")
png = globals().get("png", "doc/plots/cpdac_layout.png")
if not os.path.isfile(gds):
    sys.exit(f"no layout {gds}")

# the cell is tall, so it is shown turned a quarter to the left
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
top.transform(pya.Trans.R90)

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = top.dbbox()
height = int(WIDTH * box.height() / box.width())
view.save_image(png, WIDTH, height)
print(f"wrote {png}: {box.height():.1f} x {box.width():.1f} um")
