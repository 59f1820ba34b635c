"""Each check fails on a damaged copy of a cell's layout, one grid step or
one contact, device or label past clean."""
import json
import os

import klayout.db as db
import pytest

from conftest import cdl_of, gds_of, lvs_cells, shared, work_dir
from link_muller import cells
from link_muller.checks import abut, drc, lvs, mutate
from link_muller.checks.gates import DRC, LVS
from link_muller.layout import Plan
from link_muller.technology import GRID, tech

CELL = "lm_c2_1"


def damaged(lib, tag, damage, name=CELL, rename=None):
    """Apply damage(layout, top) to a fresh copy of a cell's GDS; return its
    path.  rename: the copy's top cell name (to check copies side by side)."""
    ly = db.Layout()
    ly.read(gds_of(lib, name))
    damage(ly, ly.cell(name))
    if rename:
        ly.cell(name).name = rename
    out = os.path.join(work_dir("damage", tag, name), f"{rename or name}.gds")
    ly.write(out)
    return out


# Each spacing rule the damages exercise, with its pair of copies: brought to
# exactly the rule (just inside: clean) and one grid step under it (just
# past: the rule fires).  Act.b across the cell edge shows only beside a
# mirrored copy: its Activ stretched to half the rule from the edge (the
# array's gap is then the rule) and one grid step further.
SPACINGS = (("Metal1", "M1_b"), ("GatPoly", "Gat_b"))
SIDES = {"inside": 0.0, "past": GRID}


def _array(lib, side, margin):
    name = f"edge_{side}"
    gds = damaged(lib, name, lambda ly, c: mutate.widen_activ_to_edge(ly, c, margin), rename=name)
    out = os.path.join(os.path.dirname(gds), f"abut_{side}.gds")
    return abut.build(gds, [name], out, top=f"abut_{side}"), out, gds


@pytest.fixture(scope="session")
def spacing_drc(lib):
    """{copy: {rule: violations}}: every copy above, the Act.b copies alone
    too, and a clean neighbour, in one DRC run once for all workers."""
    def make(d):
        gds = {}
        for layer, rule in SPACINGS:
            for side, short in SIDES.items():
                name = f"{rule}_{side}"
                gds[name] = damaged(lib, name, lambda ly, c, layer=layer, rule=rule, short=short:
                                    mutate.cut_spacing(ly, c, layer, rule, short), rename=name)
        half = tech().r("Act_b") / 2
        for side, short in SIDES.items():
            top, arr, alone = _array(lib, side, half - short)
            gds[top] = arr
            gds[f"edge_{side}"] = alone
        gds["lm_c2_2"] = gds_of(lib, "lm_c2_2")
        with open(os.path.join(d, "res.json"), "w") as f:
            json.dump(drc.run_cells(gds, os.path.join(d, "run")), f)
    with open(os.path.join(shared("drc_spacing", make), "res.json")) as f:
        return json.load(f)


@pytest.mark.parametrize("rule", [r for _, r in SPACINGS])
def test_a_spacing_one_grid_step_under_its_rule_fails_drc_and_at_the_rule_passes(spacing_drc, rule,
                                                                                    record_property):
    """Checked as the cells alone are (drc.run_cells), beside a clean cell:
    the damaged copy gets the errors, its neighbour none."""
    kit_rule = rule.replace("_", ".")
    inside, past = spacing_drc[f"{rule}_inside"], spacing_drc[f"{rule}_past"]
    record_property("detail", f"at the rule {drc.describe(inside)}; one step under {drc.describe(past)}")
    assert DRC.ok(sum(inside.values()))
    assert not DRC.ok(past.get(kit_rule, 0))
    assert spacing_drc["lm_c2_2"] == {}


def test_activ_one_grid_step_too_close_to_the_edge_fails_only_in_the_array(spacing_drc, record_property):
    record_property("detail", "; ".join(f"{k} {drc.describe(spacing_drc[k])}"
                                        for k in ("edge_inside", "abut_inside", "edge_past", "abut_past")))
    assert DRC.ok(sum(spacing_drc["edge_past"].values())) and DRC.ok(sum(spacing_drc["edge_inside"].values()))
    assert DRC.ok(sum(spacing_drc["abut_inside"].values()))
    assert not DRC.ok(spacing_drc["abut_past"].get("Act.b", 0))


def _lone_contact(top, net):
    for (col, kind), (n, pts) in sorted(top.frame.contacts.items()):
        if n == net and len(pts) == 1:
            return pts[0]
    raise AssertionError(f"{net} has no lone contact")


def test_only_contact_of_a_node_removed_fails_lvs(lib, record_property):
    _, _, top = lib[CELL]
    xy = _lone_contact(top, "X")  # X's n-side drain: its only contact
    gds = damaged(lib, "cont", lambda ly, c: mutate.remove_contact(ly, c, xy))
    ok, problems = lvs.run_cell(gds, cdl_of(lib, CELL), CELL, cells.get(CELL).pins,
                                work_dir("damage", "cont", "lvs"))
    record_property("detail", "; ".join(problems[:4]))
    assert not LVS.ok(lvs.differences(ok, problems))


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
    assert not LVS.ok(lvs.differences(ok, problems))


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
    ok, problems = lvs.run_cell(gds, cdl_of(lib, name), name, cell.pins,
                                work_dir("damage", f"no_{device}", name, "lvs"))
    record_property("detail", "; ".join(problems[:4]))
    assert not LVS.ok(lvs.differences(ok, problems))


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
    assert not LVS.ok(lvs.differences(ok, problems))
