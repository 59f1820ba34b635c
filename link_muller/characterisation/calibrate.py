"""Check the bench against the kit: sg13g2_inv_1, extracted by Magic from the
kit's GDS and characterised exactly as our cells are, against the kit's own
Liberty.  The lightest-load column (1 fF) is not compared: there Magic's
output-node capacitance (sidewall counted twice, 0.47 fF against 0.33 fF from
klayout-pex, see shared notes) is a large part of the load."""
import os

from ..technology import kit_file
from . import bench as B
from . import extract
from . import libread
from .run import Subject, characterise

CELL = "sg13g2_inv_1"
FIRST_LOAD = 1   # compare load index 1..6


def subject(work):
    sp = extract.magic(kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"), CELL,
                       os.path.join(work, "extract"))
    return Subject(CELL, ["A"], ["Y"], _inv, sp, extract.ports(sp, CELL))


def _inv(v, y):
    return 1 - v["A"]


def compare(work, corners=("typ", "slow"), jobs=None, log=print, shape=None):
    """{(corner, table): (worst |error| %, at (slew, load))} over every compared point."""
    res = characterise([subject(work)], corners, work, jobs=jobs, log=log, shape=shape)
    out = {}
    for corner in corners:
        r = res[(CELL, corner)]
        body = libread.cell(open(B.kit_liberty(corner)).read(), CELL)
        tg = libread.timing(body, "Y", "A")[0]
        for arc, tab in r.arcs.values():
            for k, name in ((0, f"cell_{arc.out_edge}"), (1, f"{arc.out_edge}_transition")):
                kit = libread.table(tg, name)
                worst = (0.0, None)
                for i in range(len(r.slews)):
                    for j in range(FIRST_LOAD, len(r.loads)):
                        e = (tab[(i, j)][k] / kit[i][j] - 1) * 100
                        if abs(e) > abs(worst[0]):
                            worst = (e, (r.slews[i], r.loads[j]))
                out[(corner, name)] = worst
    return out
