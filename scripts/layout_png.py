"""Generates doc/amp_layout.png from build/layout/amp.gds, with the kit's layer colours."""
import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/amp.gds"
PNG = ROOT / "doc/amp_layout.png"
LAYERS = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Fill and implant layers hide the devices at this scale, so only these are shown
SHOWN = {(1, 0), (5, 0), (31, 0), (44, 0), (8, 0), (10, 0), (30, 0), (67, 0), (126, 0), (36, 0), (128, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(str(GDS), True)
view.load_layer_props(str(LAYERS))
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
view.zoom_fit()

size = int(sys.argv[1]) if len(sys.argv) > 1 else 1200
frame = view.active_cellview().cell.dbbox()
view.save_image(str(PNG), int(size * frame.width() / max(frame.width(), frame.height())),
                int(size * frame.height() / max(frame.width(), frame.height())))
print(f"{PNG.relative_to(ROOT)}: {PNG.stat().st_size // 1024} kB")
