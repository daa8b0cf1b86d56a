"""Generates doc/detector_core_layout.png from build/gds/detector_core.gds: make layout, then $PYTHON_EXE layout/render_png.py."""
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
GDS = ROOT / "build" / "gds" / "detector_core.gds"
PNG = ROOT / "doc" / "detector_core_layout.png"

# Implants and marker layers hide the devices, so only these are shown
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (128, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(GDS), True)
view.load_layer_props(str(KIT / "libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

frame = view.active_cellview().cell.dbbox().enlarged(5, 5)
view.save_image_with_options(str(PNG), 1000, 600, 0, 0, 0, frame, False)
