"""Draws the routed dq_logic from the flow's GDS into a small PNG, with the kit's layer colours.

    $PYTHON_EXE logic/flow/draw_layout.py build/flow doc/logic_layout.png

Cells are drawn to the depth of their metal, so the picture shows placement, power grid and routing.
"""
import os
import sys

import klayout.lay as lay

PIXELS = 900


def main(work, png):
    gds = os.path.join(work, "results", "asap7", "dq_logic", "base", "6_final.gds")
    props = os.path.join(os.environ["FLOW_HOME"], "platforms", "asap7", "KLayout", "asap7.lyp")
    for path in (gds, props):
        if not os.path.isfile(path):
            sys.exit(f"draw_layout: no {path}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, PIXELS, PIXELS)
    print(f"draw_layout: {png} from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: draw_layout.py WORK_HOME PNG")
    main(*sys.argv[1:])
