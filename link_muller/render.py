"""PNG of a cell's layout with KLayout's LayoutView and the kit's layer colours.

Runs inside KLayout (`klayout -zz -rd gds=.. -rd cell=.. -rd out=.. -r link_muller/render.py`,
as `make png` does) or from Python with the klayout module (render.png)."""
import os
import sys


def png(gds, cell, out, width=900, height=1000):
    try:
        import pya as lay
    except ImportError:
        import klayout.lay as lay
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(kit)
    view.max_hier()
    view.select_cell_path([view.cellview(0).layout().cell(cell).cell_index()], 0)
    view.zoom_fit()
    view.save_image(out, width, height)


if "gds" in globals() and "cell" in globals() and "out" in globals():   # inside klayout -zz -rd ...
    png(globals()["gds"], globals()["cell"], globals()["out"])
elif __name__ == "__main__":
    png(*sys.argv[1:4])
