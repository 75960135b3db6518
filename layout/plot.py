"""Renders build/layout/core.gds to doc/core_layout.png."""
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "layout" / "core.gds"
IMAGE = ROOT / "doc" / "core_layout.png"

# drawing layers, bottom to top, with our own colours
LAYERS = [
    ((31, 0), "NWell", 0xd0d0d0), ((1, 0), "Activ", 0x00a000), ((5, 0), "GatPoly", 0xd00000),
    ((8, 0), "Metal1", 0x3050ff), ((10, 0), "Metal2", 0xc0a000), ((30, 0), "Metal3", 0x00b0b0),
    ((50, 0), "Metal4", 0xa000c0), ((67, 0), "Metal5", 0xff8000), ((36, 0), "MIM", 0x604020),
    ((126, 0), "TopMetal1", 0x606060),
]

if not LAYOUT.is_file():
    raise SystemExit(f"missing {LAYOUT}; run make layout first")

view = pya.LayoutView()
view.load_layout(str(LAYOUT), True)
view.clear_layers()
for (number, datatype), name, colour in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 1
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

view.save_image_with_options(str(IMAGE), 500, 1400, 0, 1, 0, pya.DBox(), False)
print(f"wrote {IMAGE.relative_to(ROOT)}")
