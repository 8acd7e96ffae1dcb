#!/usr/bin/env python3
"""Renders a drawn cell with the kit's layer colours: usage plot_layout.py CELL.gds OUTPUT.png [WIDTH HEIGHT]"""

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# the core's image; the ladder's is drawn at 560 x 640 and the macro's at 1800 x 360
WIDTH = 1400
HEIGHT = 520


def main(source, target, width=WIDTH, height=HEIGHT):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(source)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:]))
