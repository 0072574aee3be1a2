"""PNG of a drawn cell's GDS with the kit's KLayout layer colours, for doc/plots.

Usage: $PYTHON_EXE scripts/plot_layout.py build/layout/CELL.gds doc/plots/layout_CELL.png [WIDTH_PX]
"""
import sys

import klayout.db as db
import klayout.lay as lay

LYP = "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds, png, width=1400):
    import os
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, 0)
    view.load_layer_props(os.environ["PDK_ROOT"] + LYP)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
    height = int(width * box.height() / box.width()) + 1
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 1400)
