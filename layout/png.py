# ==============================================================================
# png.py  Draws doc/plots/ccta_layout.png from the ccta GDS
# ==============================================================================

import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/gds/ccta.gds")
PNG = os.path.join(ROOT, "doc/plots/ccta_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 900)
print(f"wrote {PNG}")
