# Layout pictures for the documents
# Generates doc/unit_cell_1.png and doc/unit_cell_2.png from build/gds (run by make layout-png).
import os

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")

for name in ("unit_cell_1", "unit_cell_2"):
    view = pya.LayoutView()
    view.load_layout(os.path.join("build", "gds", name + ".gds"), 0)
    view.load_layer_props(os.path.join(KIT, "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.path.join("doc", name + ".png"), 900, 520)
    print(f"layout-png: wrote doc/{name}.png")
