# klayout -zz -r flow/plot_layout.py -rd def=build/flow/run/results/ihp-sg13g2/synth_logic/base/6_final.def -rd png=doc/plots/logic_layout.png
import os
import sys

import pya

PLATFORM = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/ihp-sg13g2")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 600

source = globals().get("def", "build/flow/run/results/ihp-sg13g2/synth_logic/base/6_final.def")
png = globals().get("png", "doc/plots/logic_layout.png")
if not os.path.isfile(source):
    sys.exit(f"no routed layout {source}")

# the DEF takes its layer numbers from the platform's map, so the kit's colours apply
options = pya.LoadLayoutOptions()
config = options.lefdef_config
config.lef_files = [os.path.join(PLATFORM, "lef", name) for name in ("sg13g2_tech.lef", "sg13g2_stdcell.lef")]
config.map_file = os.path.join(PLATFORM, "sg13g2.map")
config.macro_layout_files = [os.path.join(PLATFORM, "gds", "sg13g2_stdcell.gds")]
config.produce_cell_outlines = False
config.produce_fills = False
config.produce_labels = False
config.produce_pin_names = False

layout = pya.Layout()
layout.read(source, options)
top = layout.top_cell()

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("cell-box-visible", "false")
view.zoom_fit()

box = top.dbbox()
height = int(WIDTH * box.height() / box.width())
view.save_image(png, WIDTH, height)
print(f"wrote {png}: {box.width():.1f} x {box.height():.1f} um")
