#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py  PNG of a drawn cell from its GDS
# ----------------------------------------------------------------------------
import os
import sys

import pya

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                      "klayout", "tech", "sg13g2.lyp")

# drawn layers kept in the picture; markers and text layers only clutter it
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (36, 0),
         (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0), (128, 0), (14, 0)}


def main(source, target, width=1600):
    view = pya.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(LAYERS)
    view.max_hier()

    # drawn layers only
    for props in view.each_layer():
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(target, width, height)


if __name__ == "__main__":
    if len(sys.argv) >= 3:
        main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:4]))
    else:
        main(gds, png)  # noqa: F821  set by klayout -rd
