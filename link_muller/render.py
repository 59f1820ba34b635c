"""PNG of a cell's layout (run inside `klayout -zz -r` or any Python with klayout.lay)."""
import sys

import klayout.lay as lay

from .technology import kit_file


def png(gds, cell, out, width=900, height=1000):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(kit_file("libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.select_cell_path([view.cellview(0).layout().cell(cell).cell_index()], 0)
    view.zoom_fit()
    view.save_image(out, width, height)


if __name__ == "__main__":
    png(*sys.argv[1:4])
