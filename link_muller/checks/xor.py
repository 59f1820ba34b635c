"""No cell of ours is a kit cell: XOR of Activ, GatPoly and Metal1 against every
cell of the kit's sg13g2_stdcell.gds, as drawn and mirrored left to right.
A cell is a copy of a kit cell (traced, moved, or lightly edited) when, with
the kit cell laid over ours at some offset, the XOR inside the kit cell's
footprint is not above gates.KIT_XOR.

The offsets tried: every whole site that keeps the kit cell's footprint
inside our boundary (a kit cell moved by sites inside a wider cell), and
every shift that lays the kit cell's leftmost gate on one of ours (moved by
any amount).  The XOR is taken inside the footprint so that what our cell
has beside the kit cell (rails run on, other gates) does not hide it.  A
kit cell with no transistor (fill, antenna diode) holds little in its
footprint beyond the rails every cell has, so it is compared whole, at the
origin."""
import klayout.db as db

from ..errors import LinkMullerError
from ..pcells import layer_index
from ..technology import kit_file, tech
from .gates import KIT_XOR

LAYERS = ("Activ", "GatPoly", "Metal1")
BOUNDARY = "prBoundary.boundary"


def _regions(layout, cell):
    return {name: db.Region(cell.begin_shapes_rec(layer_index(layout, name))).merged() for name in LAYERS}


def kit_layout():
    ly = db.Layout()
    ly.read(kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"))
    return ly


def _has_transistor(regions):
    return not (regions["Activ"] & regions["GatPoly"]).is_empty()


def offsets(ours, theirs, our_w, their_w, site):
    """The shifts (dbu, sorted) at which the kit cell is laid over ours."""
    out = {k * site for k in range(max(0, (our_w - their_w) // site) + 1)}
    gates = [p.bbox().left for p in theirs["GatPoly"].each()]
    if gates:
        out |= {p.bbox().left - min(gates) for p in ours["GatPoly"].each()}
    return sorted(out)


def _xor(mine, theirs, dx, box):
    """The XOR area of the three layers (database units squared) with the kit
    cell moved by dx, inside box (everywhere if None)."""
    area = 0
    for k in LAYERS:
        t = theirs[k].moved(dx, 0)
        area += ((mine[k] & box) ^ (t & box)).area() if box is not None else (mine[k] ^ t).area()
    return area


def compare(our_layout, our_cell, kit=None):
    """(copies, closest): copies as 'kit cell/orientation', with ' +<dx> um'
    when the kit cell lies moved by dx; closest = (kit cell, orientation, XOR
    um2, dx um).  Under MY, dx is measured in our cell mirrored about its
    boundary."""
    kit = kit or kit_layout()
    if kit.dbu != our_layout.dbu:
        raise LinkMullerError(f"XOR: database unit {our_layout.dbu} against the kit's {kit.dbu}")
    ours = _regions(our_layout, our_cell)
    w = our_cell.bbox_per_layer(layer_index(our_layout, BOUNDARY)).width()
    flipped = {k: r.transformed(db.Trans(db.Trans.M90, w, 0)) for k, r in ours.items()}
    site = round(tech().site_w / our_layout.dbu)
    dbu2 = our_layout.dbu ** 2
    equal, closest = [], None
    for kc in kit.each_cell():
        if not kc.name.startswith("sg13g2_"):
            continue
        theirs = _regions(kit, kc)
        foot = kc.bbox_per_layer(layer_index(kit, BOUNDARY))
        for orient, mine in (("R0", ours), ("MY", flipped)):
            if _has_transistor(theirs):
                tries = [(dx, db.Region(foot.moved(dx, 0))) for dx in offsets(mine, theirs, w, foot.width(), site)]
            else:
                tries = [(0, None)]
            area, dx = min((_xor(mine, theirs, dx, box) * dbu2, dx) for dx, box in tries)
            if not KIT_XOR.ok(area):
                equal.append(f"{kc.name}/{orient}" + (f" {dx * our_layout.dbu:+.3f} um" if dx else ""))
            if closest is None or area < closest[2]:
                closest = (kc.name, orient, area, dx * our_layout.dbu)
    return equal, closest
