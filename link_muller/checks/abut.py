"""Abutment array: each of our cells beside itself, beside kit cells on both
sides and mirrored left to right, in two rows; the second row mirrored in Y
so the two share the VSS rail.  Kit cells are read from $PDK_ROOT at run time."""
import klayout.db as db

from ..pcells import layer_index
from ..technology import kit_file

KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_nand2_1")


def _width(layout, cell):
    return cell.bbox_per_layer(layer_index(layout, "prBoundary.boundary")).width()


def build(our_gds, names, out_gds, top="lm_abut"):
    ly = db.Layout()
    ly.read(our_gds)
    ly.read(kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"))
    inv, nand = (ly.cell(n) for n in KIT_NEIGHBOURS)
    seq = []  # (cell, flipped left-right)
    for n in names:
        c = ly.cell(n)
        # left of c: inv; c|c; c facing its mirror; mirror|nand; nand|mirror; mirror|inv
        seq += [(inv, False), (c, False), (c, False), (c, True), (nand, False), (c, True), (inv, False)]
    arr = ly.create_cell(top)
    for row_mirror in (False, True):
        x = 0
        for c, flip in seq:
            w = _width(ly, c)
            if flip and row_mirror:
                t = db.Trans(db.Trans.R180, x + w, 0)
            elif flip:
                t = db.Trans(db.Trans.M90, x + w, 0)
            elif row_mirror:
                t = db.Trans(db.Trans.M0, x, 0)
            else:
                t = db.Trans(db.Trans.R0, x, 0)
            arr.insert(db.CellInstArray(c.cell_index(), t))
            x += w
    opt = db.SaveLayoutOptions()
    opt.select_cell(arr.cell_index())
    ly.write(out_gds, opt)
    return top
