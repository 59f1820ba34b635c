"""Set and reset win by construction, never by a ratio: in no state of any
cell (inputs and its own gate nets X, Y at any values) do conducting
channels join VDD to VSS (checks/fights.py, on the extracted netlist)."""
import pytest

from conftest import work_dir
from link_muller import cells
from link_muller.characterisation import run
from link_muller.checks import fights, mutate
from link_muller.checks.gates import FIGHTS
from link_muller.layout import Plan
from test_damage import damaged


@pytest.mark.parametrize("name", cells.names())
def test_no_state_pulls_a_node_to_both_rails(subjects, name, record_property):
    s = subjects[name]
    found = fights.fights(s.spice, name, s.inputs)
    record_property("detail", f"{len(found)} fights" + (f": {found[0]}" if found else ""))
    assert FIGHTS.ok(len(found))


@pytest.mark.parametrize("name", ["lm_c2r_1", "lm_c2r_2"])
def test_reset_that_leaves_the_feedback_branch_on_is_caught(lib, name, record_property):
    """The reset the library had: RESET_B cut only the A-B stack, so with Y=1
    the Y-gated branch fought the reset pmos (lost at the fs corner).  The same
    cell with the feedback branch's reset nmos shorted out (MN_RY removed)."""
    cell, _, top = lib[name]
    f = top.frame
    i = next(k for k, (n, p) in enumerate(f.gates) if n == "MN_RY")
    w = cell.device("MN_RY").w
    plan = Plan(cell.recipe.band)
    gds = damaged(lib, "fight_MN_RY", lambda ly, c: mutate.remove_transistor(
        ly, c, f.gate_x[i], f.lengths[i], plan.n_bottom - 0.2, plan.n_bottom + w + 0.02), name)
    s = run.subject_from_gds(cell, gds, work_dir("damage", "fight_MN_RY", name, "extract"))
    found = fights.fights(s.spice, name, s.inputs)
    record_property("detail", f"{len(found)} fights, e.g. {found[0] if found else None}")
    assert not FIGHTS.ok(len(found)) and any(a["RESET_B"] == 0 for a, _ in found)
