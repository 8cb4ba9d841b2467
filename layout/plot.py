# ============================================================================
# plot.py   picture of the drawn resonator core for the documents
# ============================================================================
# Writes doc/resonator_core_layout.png from build/gds/resonator_core.gds, so
# `make layout` must have run. Run as klayout -zz -r layout/plot.py.
import os

import pya

GDS = "build/gds/resonator_core.gds"
PNG = "doc/resonator_core_layout.png"
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (31, 0), (128, 0)}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1000, 640)
print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")
