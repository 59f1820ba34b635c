"""Pins as other tools see them.

plain_magic_ports: the cell extracted the way a Magic user does it, with the
kit's magicrc and no `port makeall` (which would turn every label into a port
whatever its shape): the .subckt line then lists only the labels that Magic
took as ports.

label_problems: every pin label sits on a Metal1 pin rectangle of its own net
and off every contact (on plain Metal1, as the kit's labels do).
"""
import os
import re

import klayout.db as db

from ..errors import LinkMullerError
from ..pcells import layer_index
from ..characterisation.extract import run_magic

TCL = """gds read {gds}
load {cell}
extract all
ext2spice lvs
ext2spice
quit -noprompt
"""


def plain_magic_ports(gds, cell, run_dir):
    """The ports of `cell` in Magic's netlist, extracted as a user would."""
    spice = os.path.join(os.path.abspath(run_dir), f"{cell}.spice")
    run_magic(TCL.format(gds=os.path.abspath(gds), cell=cell), run_dir, "plain", spice)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b([^\n]*)$", open(spice).read(), re.M | re.I)
    if not m:
        raise LinkMullerError(f"no .subckt {cell} in {spice}")
    return m.group(1).split()


def label_problems(layout, top, pins):
    """[problem] for each pin whose label is missing, off its pin rectangles,
    or on a contact."""
    texts = {}
    for s in top.shapes(layer_index(layout, "Metal1.text")).each():
        if s.is_text():
            texts.setdefault(s.text.string, []).append(s.text.trans.disp)
    pin_rects = db.Region(top.shapes(layer_index(layout, "Metal1.pin")))
    metal = db.Region(top.shapes(layer_index(layout, "Metal1"))).merged()
    cont = db.Region(top.shapes(layer_index(layout, "Cont")))
    bad = []
    for pin in pins:
        pts = texts.get(pin, [])
        if len(pts) != 1:
            bad.append(f"{top.name}.{pin}: {len(pts)} labels")
            continue
        p = pts[0]
        probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
        if pin_rects.interacting(probe).is_empty() or metal.interacting(probe).is_empty():
            bad.append(f"{top.name}.{pin}: label at ({p.x / 1000:g}, {p.y / 1000:g}) is off its pin")
        elif not cont.interacting(probe).is_empty():
            bad.append(f"{top.name}.{pin}: label at ({p.x / 1000:g}, {p.y / 1000:g}) sits on a contact")
    return bad
