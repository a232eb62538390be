"""Draws the routed dq_logic from the flow's GDS into a small PNG.

    $PYTHON_EXE logic/flow/draw_layout.py WORK_HOME PNG
"""
import sys
from pathlib import Path

import klayout.lay as lay

PIXELS = 640

# lowest layer first, so that upper metals are drawn over the cells
LAYERS = [
    ("19/0", "M1, cells", 0xc8c8c8, 1),
    ("20/0", "M2", 0x3060d0, 5),
    ("30/0", "M3", 0xd04040, 9),
    ("40/0", "M4", 0x30a040, 5),
    ("50/0", "M5", 0xe09020, 9),
    ("60/0", "M6", 0x8040c0, 0),
    ("70/0", "M7", 0x404040, 0),
]


def main(work, png):
    gds = Path(work) / "results" / "asap7" / "dq_logic" / "base" / "6_final.gds"
    if not gds.is_file():
        sys.exit(f"draw_layout: no {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for source, name, colour, pattern in LAYERS:
        layer = lay.LayerPropertiesNode()
        layer.source = source
        layer.name = name
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = pattern
        view.insert_layer(view.end_layers(), layer)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, PIXELS, PIXELS)
    print(f"draw_layout: {png} from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: draw_layout.py WORK_HOME PNG")
    main(*sys.argv[1:])
