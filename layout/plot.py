"""Render the drawn ddta to a small PNG with the kit's layer colours.

usage: python3 layout/plot.py CELL.gds OUT.png
"""
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")


def main(argv):
    if len(argv) != 3:
        print("usage: plot.py CELL.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        print(f"plot: no layout at {gds}", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 300)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
