import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "sbgr_core.gds"
PNG = ROOT / "doc" / "sbgr_core_layout.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (50, 0), (128, 0)}

view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(PROPERTIES))
view.max_hier()

# the kit's palette lists every layer; only the ones that carry the floorplan are drawn
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
PNG.parent.mkdir(parents=True, exist_ok=True)
width = int(sys.argv[1]) if len(sys.argv) > 1 else 700
bbox = view.active_cellview().cell.dbbox()
view.save_image(str(PNG), width, int(width * bbox.height() / bbox.width()))
print(f"wrote {PNG.relative_to(ROOT)}")
