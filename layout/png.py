# ==============================================================================
# png.py  Draws doc/plots/CELL_layout.png from a cell's GDS
# ==============================================================================

# Run as klayout -zz -rd cell=NAME -r layout/png.py

import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, f"build/gds/{cell}.gds")  # noqa: F821  set by -rd
PNG = os.path.join(ROOT, f"doc/plots/{cell}_layout.png")  # noqa: F821
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.exists(GDS):
    raise SystemExit(f"{GDS} is missing; run make gds")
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
