#!/usr/bin/env python3
"""Renders the drawn core with the kit's layer colours: usage plot_layout.py schwa_core.gds OUTPUT.png"""

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(source)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 1400, 520)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
