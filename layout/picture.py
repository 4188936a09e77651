#!/usr/bin/env python3
# ==============================================================================
# picture.py   PNG of the drawn core for the datasheet
# ==============================================================================

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "tolvan_core.gds"
PNG = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc" / "core_layout.png"

# Layers shown, bottom first: (layer, datatype, colour)
SHOWN = [
    (64, 20, 0x8c8c8c),
    (65, 20, 0x2e8b57),
    (65, 44, 0x66cdaa),
    (66, 20, 0xd62728),
    (67, 20, 0x9467bd),
    (68, 20, 0x1f77b4),
    (69, 20, 0xff7f0e),
    (70, 20, 0x17becf),
    (89, 44, 0xbcbd22),
    (71, 20, 0xe377c2),
]

view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.clear_layers()
for layer, datatype, colour in SHOWN:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(str(PNG), 1200, 650)
print(f"{PNG}: {PNG.stat().st_size // 1024} kB")
