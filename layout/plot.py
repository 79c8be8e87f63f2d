"""Picture of the drawn core for the README, with the kit's layer colours.

Usage: $PYTHON_EXE layout/plot.py IN.gds OUT.png
"""

import os
import sys

import pya

WIDTH = 900
HEIGHT = 900


def main(argv):
    if len(argv) != 3:
        print("usage: plot.py IN.gds OUT.png", file=sys.stderr)
        return 2
    view = pya.LayoutView()
    view.load_layout(argv[1])
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                       "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[2], WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
