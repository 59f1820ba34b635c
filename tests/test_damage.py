"""Each check fails on a damaged copy of a cell's layout."""
import os

import klayout.db as db

from conftest import cdl_of, gds_of, work_dir
from link_muller.checks import abut, drc, lvs, mutate
from link_muller.layout import Plan

CELL = "lm_c2_1"


def damaged(lib, tag, damage):
    """Apply damage(layout, top) to a fresh copy of CELL's GDS; return its path."""
    ly = db.Layout()
    ly.read(gds_of(lib, CELL))
    damage(ly, ly.cell(CELL))
    out = os.path.join(work_dir("damage", tag), f"{CELL}.gds")
    ly.write(out)
    return out


def test_metal1_spacing_cut_fails_drc(lib, record_property):
    gds = damaged(lib, "m1", lambda ly, c: mutate.cut_spacing(ly, c, "Metal1", "M1_b"))
    res = drc.run(gds, CELL, work_dir("damage", "m1", "drc"))
    record_property("detail", drc.describe(res))
    assert "M1.b" in res


def test_gatpoly_spacing_cut_fails_drc(lib, record_property):
    gds = damaged(lib, "poly", lambda ly, c: mutate.cut_spacing(ly, c, "GatPoly", "Gat_b"))
    res = drc.run(gds, CELL, work_dir("damage", "poly", "drc"))
    record_property("detail", drc.describe(res))
    assert "Gat.b" in res


def _lone_contact(top, net):
    for (col, kind), (n, pts) in sorted(top.frame.contacts.items()):
        if n == net and len(pts) == 1:
            return pts[0]
    raise AssertionError(f"{net} has no lone contact")


def test_only_contact_of_a_node_removed_fails_lvs(lib, record_property):
    _, _, top = lib[CELL]
    xy = _lone_contact(top, "X")  # X's n-side drain: its only contact
    gds = damaged(lib, "cont", lambda ly, c: mutate.remove_contact(ly, c, xy))
    ok, problems = lvs.run(gds, cdl_of(lib, CELL), CELL, work_dir("damage", "cont", "lvs"))
    record_property("detail", "; ".join(problems[:4]))
    assert not ok and problems


def test_keeper_node_cut_fails_lvs(lib, record_property):
    """Cut the strap joining the two halves of m, the feedback (keeper) stack's
    inner node, between its contacts."""
    _, _, top = lib[CELL]
    f = top.frame
    plan = Plan()
    x = f.col_x[1]                                 # over the VSS column between c0 and c2
    y_lo, y_hi = plan.track_lo["T2"] - 0.05, plan.track_hi["T2"] + 0.05
    gds = damaged(lib, "keeper", lambda ly, c: mutate.cut_metal1(ly, c, x, y_lo, y_hi))
    ok, problems = lvs.run(gds, cdl_of(lib, CELL), CELL, work_dir("damage", "keeper", "lvs"))
    record_property("detail", "; ".join(problems[:4]))
    assert not ok and problems


def test_activ_too_close_to_edge_fails_only_in_the_array(lib, record_property):
    d = work_dir("damage", "edge")
    gds = damaged(lib, "edge", lambda ly, c: mutate.widen_activ_to_edge(ly, c))
    alone = drc.run(gds, CELL, os.path.join(d, "alone"))
    top = abut.build(gds, [CELL], os.path.join(d, "abut.gds"))
    arr = drc.run(os.path.join(d, "abut.gds"), top, os.path.join(d, "array"))
    record_property("detail", f"alone {drc.describe(alone)}; array {drc.describe(arr)}")
    assert alone == {} and "Act.b" in arr
