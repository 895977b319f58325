"""Draws doc/layout.png from build/gds/romvane_core.gds, which `make layout` writes. Run by `make layout-png`."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds, out):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(out, 1100, 860)


if __name__ == "__main__":
    main(*(sys.argv[1:] or ["build/gds/romvane_core.gds", "doc/layout.png"]))
