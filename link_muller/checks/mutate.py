"""Damaged copies of a cell's layout or CDL, each made to prove that a check
fails.

Every damage works on the generated GDS or CDL text (the things the checks
look at), not on the cell's description."""
import re

import klayout.db as db

from ..pcells import box, layer_index, nm
from ..technology import tech


def _flat_region(cell, layer):
    return db.Region(cell.begin_shapes_rec(layer)).merged()


def _replace(cell, layer, region):
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(region)


def cut_spacing(layout, cell, layer_name, rule_id, short_by=0.01):
    """Bring two shapes on layer_name to short_by um under rule rule_id's
    spacing (short_by 0: exactly the rule), at the first pair a little wider
    than the rule (the same pair whatever short_by is).  Returns the spot."""
    rule = tech().r(rule_id)
    li = layer_index(layout, layer_name)
    reg = _flat_region(cell, li)
    target = nm(rule - short_by)
    wider = nm(rule)
    for ep in reg.space_check(nm(rule + 0.06), False, db.Metrics.Projection).each():
        e1, e2 = ep.first, ep.second
        if e1.dx() == 0 and e2.dx() == 0:             # facing vertical edges
            y1 = max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y))
            y2 = min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y))
            xa, xb = sorted((e1.p1.x, e2.p1.x))
            if y2 - y1 < nm(0.05) or xb - xa <= wider:
                continue
            grow = db.Box(xa, y1, xb - target, y2)
        elif e1.dy() == 0 and e2.dy() == 0:
            x1 = max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x))
            x2 = min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x))
            ya, yb = sorted((e1.p1.y, e2.p1.y))
            if x2 - x1 < nm(0.05) or yb - ya <= wider:
                continue
            grow = db.Box(x1, ya, x2, yb - target)
        else:
            continue
        cell.shapes(li).insert(grow)
        return grow
    raise RuntimeError(f"no {layer_name} pair near {rule_id} to damage in {cell.name}")


def remove_contact(layout, cell, xy):
    """Delete the Cont centred at xy (um)."""
    li = layer_index(layout, "Cont")
    x, y = nm(xy[0]), nm(xy[1])
    for s in list(cell.shapes(li).each()):
        if s.box.contains(db.Point(x, y)):
            cell.shapes(li).erase(s)
            return
    raise RuntimeError(f"no Cont at {xy} in {cell.name}")


def cut_metal1(layout, cell, x, y_lo, y_hi):
    """Cut Metal1 (and its pin shapes) with a vertical slot of width M1_b at x."""
    gap = tech().r("M1_b")
    cutter = db.Region(box(x - gap / 2, y_lo, x + gap / 2, y_hi))
    for name in ("Metal1", "Metal1.pin"):
        li = layer_index(layout, name)
        _replace(cell, li, _flat_region(cell, li) - cutter)


def widen_activ_to_edge(layout, cell, margin=0.055):
    """Stretch the rightmost Activ of the n row to `margin` um from the
    cell's right edge: legal alone, illegal beside a mirrored copy of itself."""
    t = tech()
    li = layer_index(layout, "Activ")
    w = cell.bbox_per_layer(layer_index(layout, "prBoundary.boundary")).right
    tie = nm(t.r("Cnt_a") / 2 + t.r("Cnt_c"))
    rows = [s.box for s in cell.shapes(li).each()                 # the n row: outside NWell
            if s.box.bottom > tie and s.box.top < nm(t.nwell_bottom)]
    right = max(b.right for b in rows)
    for b in rows:
        if b.right == right:
            cell.shapes(li).insert(db.Box(b.right, b.bottom, w - nm(margin), b.top))


def remove_transistor(layout, cell, gate_x, length, y_lo, y_hi):
    """Take away a transistor: cut its GatPoly between y_lo and y_hi (its
    channel and end cap), so the diffusion under it runs through."""
    li = layer_index(layout, "GatPoly")
    _replace(cell, li, _flat_region(cell, li) - db.Region(box(gate_x - length, y_lo, gate_x + length, y_hi)))


def swap_labels(layout, cell, a, b):
    """Exchange the pin labels of nets a and b (as if two inputs were wired the
    other way round)."""
    li = layer_index(layout, "Metal1.text")
    found = 0
    for s in cell.shapes(li).each():
        if s.is_text() and s.text.string in (a, b):
            t = s.text
            t.string = b if t.string == a else a
            s.text = t
            found += 1
    if found != 2:
        raise RuntimeError(f"labels {a}, {b} not both in {cell.name}")


def merge_pin_shapes(layout, cell):
    """Each pin's rectangles merged into one polygon per net (how the library
    drew its pins before it wrote them as rectangles)."""
    li = layer_index(layout, "Metal1.pin")
    _replace(cell, li, _flat_region(cell, li))


def move_label(layout, cell, net, xy):
    """Move net's pin label to xy (um)."""
    li = layer_index(layout, "Metal1.text")
    for s in cell.shapes(li).each():
        if s.is_text() and s.text.string == net:
            t = s.text
            t.trans = db.Trans(nm(xy[0]), nm(xy[1]))
            s.text = t
            return
    raise RuntimeError(f"no label {net} in {cell.name}")


def contact_on_pin(layout, cell, net):
    """Centre (um) of a Cont under net's pin shapes."""
    pins = _flat_region(cell, layer_index(layout, "Metal1.pin"))
    texts = [s.text for s in cell.shapes(layer_index(layout, "Metal1.text")).each()
             if s.is_text() and s.text.string == net]
    p = texts[0].trans.disp
    own = pins.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
    for s in cell.shapes(layer_index(layout, "Cont")).each():
        if not own.interacting(db.Region(s.box)).is_empty():
            c = s.box.center()
            return c.x / 1000, c.y / 1000
    raise RuntimeError(f"no contact under pin {net} of {cell.name}")


# --- the CDL ---------------------------------------------------------------

def _subckt_line(lines, name):
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1].upper() == name.upper():
            return i
    raise RuntimeError(f"no .SUBCKT {name} in the CDL")


def rename_subckt(text, old, new):
    """The CDL with the subcircuit old called new (its ports untouched)."""
    lines = text.split("\n")
    i = _subckt_line(lines, old)
    words = lines[i].split()
    lines[i] = " ".join([words[0], new] + words[2:])
    return "\n".join(lines)


def swap_ports(text, name, a, b):
    """Exchange ports a and b on the .SUBCKT line of name (the order a
    positional instance binds to), nothing else."""
    lines = text.split("\n")
    i = _subckt_line(lines, name)
    words = lines[i].split()
    ia, ib = words.index(a, 2), words.index(b, 2)
    words[ia], words[ib] = words[ib], words[ia]
    lines[i] = " ".join(words)
    return "\n".join(lines)


_SCALE = {"n": 1e-9, "u": 1e-6, "": 1.0}


def scale_device(text, device, param, factor):
    """Device's param (w or l) multiplied by factor, written to 1e-9 of its
    unit: (new text, old value, new value) in metres."""
    lines = text.split("\n")
    pat = re.compile(rf"(\b{param}=)([\d.]+)([nu]?)\b", re.IGNORECASE)
    for i, line in enumerate(lines):
        if line.split()[:1] == [device]:
            m = pat.search(line)
            if not m:
                raise RuntimeError(f"device {device} has no {param}= in the CDL")
            old = float(m.group(2))
            new = f"{old * factor:.9f}"
            lines[i] = line[:m.start(2)] + new + line[m.end(2):]
            unit = _SCALE[m.group(3).lower()]
            return "\n".join(lines), old * unit, float(new) * unit
    raise RuntimeError(f"no device {device} in the CDL")
