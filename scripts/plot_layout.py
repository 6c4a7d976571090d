"""Draws build/layout/ilo.gds into doc/plots/ilo_layout.png with the kit's layer colours."""
import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ilo.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/ilo_layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.exists(GDS):
    sys.exit(f"plot_layout: {GDS} is missing; run make layout first")

view = lay.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(PNG, 900, 560)
print(f"plot_layout: wrote {PNG}")
