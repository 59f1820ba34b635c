"""Each check fails on a damaged copy of a cell's layout."""
import os

import klayout.db as db
import pytest

from conftest import cdl_of, gds_of, lvs_cells, work_dir
from link_muller import cells
from link_muller.checks import abut, drc, lvs, mutate
from link_muller.layout import Plan

CELL = "lm_c2_1"


def damaged(lib, tag, damage, name=CELL):
    """Apply damage(layout, top) to a fresh copy of a cell's GDS; return its path."""
    ly = db.Layout()
    ly.read(gds_of(lib, name))
    damage(ly, ly.cell(name))
    out = os.path.join(work_dir("damage", tag, name), f"{name}.gds")
    ly.write(out)
    return out


def test_metal1_spacing_cut_fails_drc(lib, record_property):
    """Checked as the cells alone are (drc.run_cells), beside a clean cell:
    the damaged one gets the errors, its neighbour none."""
    gds = damaged(lib, "m1", lambda ly, c: mutate.cut_spacing(ly, c, "Metal1", "M1_b"))
    res = drc.run_cells({CELL: gds, "lm_c2_2": gds_of(lib, "lm_c2_2")}, work_dir("damage", "m1", "drc"))
    record_property("detail", drc.describe(res[CELL]))
    assert "M1.b" in res[CELL] and res["lm_c2_2"] == {}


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


def _keeper_strap(cell, top):
    """(net, x) of the n row's feedback node strap on T2: the node between the
    Y-gated nmos and the rest of the keeper path (X where that node is a
    plain series node), and the middle of its T2 run."""
    fb = cell.device("MN_Y")
    inner = [n for n in (fb.d, fb.s) if n not in ("X", "VSS")]
    for net in inner + ["X"]:
        for route in cell.recipe.routes:
            if route.net != net:
                continue
            for (xa, ya), (xb, yb) in zip(route.points, route.points[1:]):
                if ya == yb == "T2":
                    return net, (top.frame.x(xa) + top.frame.x(xb)) / 2
    raise AssertionError(f"{cell.name}: no feedback strap on T2")


def _keeper_cut(lib, name):
    """Cut the strap of the feedback (keeper) path's inner node in the middle
    of its T2 run, between its contacts."""
    cell, _, top = lib[name]
    _, x = _keeper_strap(cell, top)
    plan = Plan(cell.recipe.band)
    y_lo, y_hi = plan.track_lo["T2"] - 0.05, plan.track_hi["T2"] + 0.05
    return damaged(lib, "keeper", lambda ly, c: mutate.cut_metal1(ly, c, x, y_lo, y_hi), name)


@pytest.fixture(scope="session")
def keeper_cut_lvs(lib):
    """Every cell's keeper node cut, all checked in one LVS run."""
    return lvs_cells("lvs_keeper", lib, lambda: {n: _keeper_cut(lib, n) for n in cells.names()})


@pytest.mark.parametrize("name", cells.names())
def test_keeper_node_cut_fails_lvs(lib, keeper_cut_lvs, name, record_property):
    """(every cell)"""
    cell, _, top = lib[name]
    net, x = _keeper_strap(cell, top)
    ok, problems = keeper_cut_lvs[name]
    record_property("detail", f"{net} cut at x={x:.3f}; " + "; ".join(problems[:4]))
    assert not ok and problems


@pytest.mark.parametrize("name, device", [("lm_c2r_1", "MN_R"), ("lm_c2r_2", "MN_R"), ("lm_c2r_1", "MN_RY"),
                                          ("lm_c2r_2", "MN_RY"), ("lm_c2s_1", "MN_OS"),
                                          ("lm_c2s_2", "MN_OS0")])
def test_set_or_reset_transistor_removed_fails_lvs(lib, name, device, record_property):
    cell, _, top = lib[name]
    f = top.frame
    plan = Plan(cell.recipe.band)
    i = next(k for k, (n, p) in enumerate(f.gates) if n == device)
    w = cell.device(device).w
    cut = lambda ly, c: mutate.remove_transistor(ly, c, f.gate_x[i], f.lengths[i], plan.n_bottom - 0.2,
                                                 plan.n_bottom + w + 0.02)
    gds = damaged(lib, f"no_{device}", cut, name)
    ok, problems = lvs.run(gds, cdl_of(lib, name), name, work_dir("damage", f"no_{device}", name, "lvs"))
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


SWAPS = [("lm_c2p_1", "A", "P"), ("lm_c2m_1", "A", "M"), ("lm_c3p_1", "B", "P"), ("lm_c3m_1", "A", "M")]


@pytest.fixture(scope="session")
def swapped_lvs(lib):
    """Two inputs of each asymmetric cell swapped, all checked in one LVS run
    (the pins-by-name check through the batch)."""
    return lvs_cells("lvs_swapped", lib, lambda: {
        n: damaged(lib, f"swap_{a}{b}", lambda ly, c, a=a, b=b: mutate.swap_labels(ly, c, a, b), n)
        for n, a, b in SWAPS})


@pytest.mark.parametrize("name, a, b", SWAPS)
def test_asymmetric_inputs_swapped_fail_lvs(swapped_lvs, name, a, b, record_property):
    ok, problems = swapped_lvs[name]
    record_property("detail", "; ".join(problems[:4]))
    assert not ok and problems
