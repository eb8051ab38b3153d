#!/usr/bin/env python3
# ============================================================================
# plot_layout.py : PNG of a GDS layout with the kit's layer colours
# ============================================================================
"""Usage: python3 scripts/plot_layout.py IN.gds OUT.png [WIDTH]"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 400

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()

    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
    print(f"{png}: {gds}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv)
