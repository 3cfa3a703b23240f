import os
import sys
from pathlib import Path

import klayout.lay as lay

SOURCE = Path(sys.argv[1] if len(sys.argv) > 1 else "build/ptat_core.gds")
IMAGE = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/ptat_core_layout.png")
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {"Activ", "GatPoly", "PolyRes", "NWell", "Metal1", "Metal2", "Metal3", "Metal5", "TopMetal1", "MIM", "EmWind"}

view = lay.LayoutView()
view.load_layout(str(SOURCE), False)
view.load_layer_props(str(LAYER_PROPERTIES))

# kit colours for the layers that tell the floor plan, nothing else
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = node.name.split(".")[0] in SHOWN and node.name.endswith(".drawing")
    layers.next()

view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
IMAGE.parent.mkdir(parents=True, exist_ok=True)
extent = view.active_cellview().cell.dbbox()
view.save_image(str(IMAGE), 900, int(900 * extent.height() / extent.width()) + 20)
print(f"{IMAGE} from {SOURCE}")
