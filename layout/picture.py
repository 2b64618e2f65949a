from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

COLOURS = [
    ((1, 0), 0x00c000), ((5, 0), 0xd00000), ((31, 0), 0xa0a0ff), ((8, 0), 0x0060ff), ((10, 0), 0xc0a000),
    ((30, 0), 0x00a0a0), ((50, 0), 0xa000c0), ((67, 0), 0x808080), ((36, 0), 0xff8000), ((126, 0), 0x604020),
]

view = lay.LayoutView()
view.load_layout(str(ROOT / "build/layout/stage1_core.gds"))
view.max_hier()
for (layer, datatype), colour in COLOURS:
    properties = lay.LayerProperties()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = properties.frame_color = colour
    properties.dither_pattern = 5
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(str(ROOT / "doc/stage1_core_layout.png"), 560, 1000)
