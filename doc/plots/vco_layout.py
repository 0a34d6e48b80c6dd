"""Generates vco_layout.png, the drawn vco in the kit's layer colours, from the GDS that `make layout` writes.

Usage: $PYTHON_EXE doc/plots/vco_layout.py [GDS] [OUTPUT_PNG]
It needs the klayout module with its layout view, which the kit's python carries.
"""

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(gds, output):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(output, 1400, 1000)


if __name__ == "__main__":
    arguments = sys.argv[1:] + ["build/gds/vco.gds", "doc/plots/vco_layout.png"][len(sys.argv) - 1:]
    main(*arguments[:2])
