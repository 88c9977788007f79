# Picture of the sense core for the layout document, run with $PYTHON_EXE after make layout
import os
import sys

import klayout.lay as lay

LAYOUT = "build/layout/sense_core.gds"
PICTURE = sys.argv[1] if len(sys.argv) > 1 else "doc/sense_core_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(LAYOUT)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(PICTURE, 1000, 560)
print("wrote", PICTURE)
