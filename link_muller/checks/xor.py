"""No cell of ours is a kit cell: XOR of Activ, GatPoly and Metal1 against every
cell of the kit's sg13g2_stdcell.gds, aligned at the origin, as drawn and
mirrored left to right.  A cell is a copy of a kit cell (traced, or lightly
edited) when the XOR area is not above gates.KIT_XOR."""
import klayout.db as db

from ..pcells import layer_index
from ..technology import kit_file
from .gates import KIT_XOR

LAYERS = ("Activ", "GatPoly", "Metal1")


def _regions(layout, cell):
    return {name: db.Region(cell.begin_shapes_rec(layer_index(layout, name))).merged() for name in LAYERS}


def kit_layout():
    ly = db.Layout()
    ly.read(kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"))
    return ly


def compare(our_layout, our_cell, kit=None):
    """Return (copied kit cells as 'name/orientation', closest) where closest
    = (kit cell, orientation, xor area um2)."""
    kit = kit or kit_layout()
    ours = _regions(our_layout, our_cell)
    w = our_cell.bbox_per_layer(layer_index(our_layout, "prBoundary.boundary")).width()
    flipped = {k: r.transformed(db.Trans(db.Trans.M90, w, 0)) for k, r in ours.items()}
    dbu2 = our_layout.dbu ** 2
    equal, closest = [], None
    for kc in kit.each_cell():
        if not kc.name.startswith("sg13g2_"):
            continue
        theirs = _regions(kit, kc)
        for orient, mine in (("R0", ours), ("MY", flipped)):
            area = sum((mine[k] ^ theirs[k]).area() for k in LAYERS) * dbu2
            if not KIT_XOR.ok(area):
                equal.append(f"{kc.name}/{orient}")
            if closest is None or area < closest[2]:
                closest = (kc.name, orient, area)
    return equal, closest
