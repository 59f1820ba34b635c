"""No cell of ours is a kit cell: XOR of Activ, GatPoly and Metal1 against every
cell of the kit's sg13g2_stdcell.gds, as drawn and mirrored left to right.
A cell is a copy of a kit cell (traced, moved, or lightly edited) when, with
the kit cell laid over ours at some shift, the XOR inside the kit cell's
footprint is not above gates.KIT_XOR.

Every shift of whole database units is tried, from the kit cell's footprint
touching our boundary on the left to touching it on the right.  No shift
is picked by a feature (a gate, a site), so an edit to any one shape cannot
hide the shift that matters.  For rectangles, the XOR inside the footprint
is piecewise linear in the shift, with a kink only where a vertical edge of
ours meets one of the kit cell's or its footprint; its least value lies at
a kink or an end of the range, which `least_xor` walks exactly in integer
arithmetic.  KLayout's XOR at the shift found must give the same area, or
the check fails.  The XOR is taken inside the footprint so that what our
cell has beside the kit cell (rails run on, other gates) does not hide it.
A kit cell with no transistor (fill, antenna diode) holds little in its
footprint beyond the rails every cell has, so it is compared whole, at the
origin."""
import klayout.db as db

from ..errors import LinkMullerError
from ..pcells import layer_index
from ..technology import kit_file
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


def _footprint(layout, cell):
    box = cell.bbox_per_layer(layer_index(layout, BOUNDARY))
    if box.empty():
        raise LinkMullerError(f"XOR: cell {cell.name} has no {BOUNDARY}")
    return box


def boxes(regions, whose, clip=None):
    """{layer: disjoint rectangles (left, right, bottom, top)} of the three
    layers, inside `clip` if given; a shape that is not rectilinear is
    refused, as the walk below needs boxes."""
    out = {}
    for k in LAYERS:
        region = regions[k] & clip if clip is not None else regions[k]
        out[k] = []
        for p in region.merged().decompose_trapezoids_to_region().each():
            if not p.is_box():
                raise LinkMullerError(f"XOR: {whose} {k} has a shape that is not rectilinear: {p}")
            b = p.bbox()
            out[k].append((b.left, b.right, b.bottom, b.top))
    return out


def _kinks(mine, theirs, weight, out):
    """Append the kinks (shift, change of slope) of weight x the area where
    `mine` overlaps `theirs` moved right by the shift.  For two rectangles
    sharing a height h that overlap is 0 until their edges meet, grows at
    slope h, stays flat, then falls at -h back to 0."""
    for a, b, y0, y1 in mine:
        for c, d, v0, v1 in theirs:
            h = min(y1, v1) - max(y0, v0)
            if h > 0:
                h *= weight
                out += ((a - d, h), (a - c, -h), (b - d, -h), (b - c, h))


def least_xor(mine, theirs, foot, lo, hi):
    """(area, shift): the least XOR area (database units squared) of the
    three layers inside the kit cell's footprint `foot` over every whole
    shift lo..hi of the kit cell, and the shift nearest 0 that gives it.
    `mine` and `theirs` are `boxes`, the kit cell's inside its footprint.
    XOR = |ours in foot| + |theirs in foot| - 2 |ours and theirs in foot|,
    each term a sum of the ramps of `_kinks`."""
    if lo > hi:
        raise LinkMullerError(f"XOR: no shift from {lo} to {hi}")
    area0, kinks = 0, []
    for k in LAYERS:
        area0 += sum((b - a) * (y1 - y0) for a, b, y0, y1 in theirs[k])
        _kinks(mine[k], [(foot.left, foot.right, foot.bottom, foot.top)], 1, kinks)
        _kinks(mine[k], theirs[k], -2, kinks)
    kinks.sort()
    best, i, slope, offset = None, 0, 0, 0
    for x in sorted({lo, hi} | {p for p, _ in kinks if lo < p < hi}):
        while i < len(kinks) and kinks[i][0] <= x:      # f(x) = area0 + sum over kinks p <= x of w (x - p)
            slope += kinks[i][1]
            offset += kinks[i][1] * kinks[i][0]
            i += 1
        f = area0 + slope * x - offset
        if best is None or (f, abs(x)) < (best[0], abs(best[1])):
            best = (f, x)
    return best


def _xor(mine, theirs, dx, box):
    """The XOR area of the three layers (database units squared) with the kit
    cell moved by dx, inside box (everywhere if None), by KLayout."""
    area = 0
    for k in LAYERS:
        t = theirs[k].moved(dx, 0)
        area += ((mine[k] & box) ^ (t & box)).area() if box is not None else (mine[k] ^ t).area()
    return area


def ours(layout, cell):
    """(boundary, {"R0": regions, "MY": regions}): our three layers as drawn
    and mirrored about the boundary's centre line."""
    edge = _footprint(layout, cell)
    drawn = _regions(layout, cell)
    mirrored = {k: r.transformed(db.Trans(db.Trans.M90, edge.left + edge.right, 0)) for k, r in drawn.items()}
    return edge, {"R0": drawn, "MY": mirrored}


def compare(our_layout, our_cell, kit=None):
    """(copies, closest): copies as 'kit cell/orientation', with ' +<dx> um'
    when the kit cell lies moved by dx; closest = (kit cell, orientation, XOR
    um2, dx um).  Under MY, dx is measured in our cell mirrored about its
    boundary."""
    kit = kit or kit_layout()
    if kit.dbu != our_layout.dbu:
        raise LinkMullerError(f"XOR: database unit {our_layout.dbu} against the kit's {kit.dbu}")
    edge, laid = ours(our_layout, our_cell)
    our_boxes = {orient: boxes(regions, "our") for orient, regions in laid.items()}
    dbu2 = our_layout.dbu ** 2
    equal, closest = [], None
    for kc in kit.each_cell():
        if not kc.name.startswith("sg13g2_"):
            continue
        theirs = _regions(kit, kc)
        foot = _footprint(kit, kc) if _has_transistor(theirs) else None
        their_boxes = boxes(theirs, f"the kit's {kc.name}", foot) if foot is not None else None
        for orient, mine in laid.items():
            if foot is not None:
                area, dx = least_xor(our_boxes[orient], their_boxes, foot, edge.left - foot.right,
                                     edge.right - foot.left)
                box = db.Region(foot.moved(dx, 0))
            else:
                area, dx, box = None, 0, None
            drawn = _xor(mine, theirs, dx, box)
            if area is not None and drawn != area:
                raise LinkMullerError(f"XOR: {kc.name}/{orient} at {dx}: the walk gives {area}, KLayout {drawn}")
            area = drawn * dbu2
            if not KIT_XOR.ok(area):
                equal.append(f"{kc.name}/{orient}" + (f" {dx * our_layout.dbu:+.3f} um" if dx else ""))
            if closest is None or area < closest[2]:
                closest = (kc.name, orient, area, dx * our_layout.dbu)
    return equal, closest
