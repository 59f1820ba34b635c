"""The kit's LVS matches each cell's layout against its CDL, which is written
from the cell's transistor list and never from the layout.  All cells in one
run of the deck (deep), each an instance of a top whose schematic binds it
by position, in its pin order: the cell's own circuit pair and the top's
nets on its pins must match.

CI damages copies of each cell's CDL that LVS alone must fail, checked
beside the clean cell in one run: every two ports exchanged on the .SUBCKT
line, and one device's W and another's L put just past the comparer's
tolerance each way (just inside, they match)."""
import itertools
import os
import re

import pytest

from conftest import ROOT, case_dir, cdl_of, gds_of, lvs_cells, lvs_views
from link_muller import cells
from link_muller.checks import lvs, mutate
from link_muller.checks.gates import LVS
from test_damage import damaged


@pytest.fixture(scope="session")
def lvs_alone(lib):
    return lvs_cells("lvs_alone", lib, lambda: {n: gds_of(lib, n) for n in cells.names()})


@pytest.mark.parametrize("name", cells.names())
def test_lvs_matches_schematic(lvs_alone, name, record_property):
    ok, problems = lvs_alone[name]
    record_property("detail", "match" if ok else "; ".join(problems[:8]))
    assert LVS.ok(lvs.differences(ok, problems)), problems


def _module_ports(text, name):
    m = re.search(rf"^module {name} \(([^)]*)\);", text, re.M)
    return [p.strip() for p in m.group(1).split(",")] if m else None


@pytest.mark.parametrize("view", ["link_muller.v", "link_muller_blackbox.v"])
def test_lvs_binds_each_cell_in_the_order_of_its_verilog_module(view):
    """The order the LVS top instantiates a cell in (its pins) is the order of
    the committed Verilog module's ports, then VDD VSS: what a netlister that
    writes positional instances from the Verilog uses.  A module with two
    ports exchanged is told apart."""
    text = open(os.path.join(ROOT, "library", view)).read()
    for n in cells.names():
        assert _module_ports(text, n) + ["VDD", "VSS"] == cells.get(n).pins, n
    swapped = text.replace("module lm_c2p_1 (Y, A, P);", "module lm_c2p_1 (Y, P, A);")
    assert swapped != text and _module_ports(swapped, "lm_c2p_1") + ["VDD", "VSS"] != cells.get("lm_c2p_1").pins


def _swaps(name):
    return list(itertools.combinations(cells.get(name).pins, 2))


# Device sizes: W of the cell's first device with no twin in parallel and L
# of its last (the comparer adds parallel devices into one first: see
# docs/gates.md), each multiplied by 1 +- (0.98 or 1.02) x the tolerance.
SIDES = {"inside": 0.98, "past": 1.02}
SIZES = [(param, sign, side) for param in ("w", "l") for sign in (1, -1) for side in SIDES]


def _size_tag(param, sign, side):
    return f"{param}_{'up' if sign > 0 else 'down'}_{side}"


def _size_device(name, param):
    devices = cells.get(name).devices
    key = lambda d: (d.model, d.g, d.bulk, frozenset((d.d, d.s)))
    single = [d for d in devices if sum(key(e) == key(d) for e in devices) == 1]
    return (single[0] if param == "w" else single[-1]).name


def _copy(lib, name, tag, text):
    """A copy of the cell's GDS and of its CDL text, both renamed."""
    copy = f"{name}__{tag}"
    gds = damaged(lib, f"lvs_{tag}", lambda ly, c: None, name, rename=copy)
    return copy, (gds, mutate.rename_subckt(text, name, copy), cells.get(name).pins)


@pytest.fixture(scope="session")
def damaged_cdl_lvs(lib):
    """Every cell clean, and its CDL copies: every two ports exchanged, and
    each size case; all in one LVS run."""
    def make():
        views = {}
        for n in cells.names():
            text = open(cdl_of(lib, n)).read()
            views[n] = (gds_of(lib, n), text, cells.get(n).pins)
            for a, b in _swaps(n):
                copy, v = _copy(lib, n, f"ports_{a}_{b}", mutate.swap_ports(text, n, a, b))
                views[copy] = v
            for param, sign, side in SIZES:
                factor = 1 + sign * SIDES[side] * lvs.DEVICE_TOLERANCE
                bad, old, new = mutate.scale_device(text, _size_device(n, param), param, factor)
                assert new != old
                copy, v = _copy(lib, n, _size_tag(param, sign, side), bad)
                views[copy] = v
        return views
    return lvs_views("lvs_damaged_cdl", make)


@pytest.mark.parametrize("name", cells.names())
def test_two_ports_exchanged_on_the_subckt_line_fail_lvs(damaged_cdl_lvs, name, record_property):
    """Every pair, supplies included; the clean cell in the same run matches."""
    missed = [f"{a}/{b}" for a, b in _swaps(name) if damaged_cdl_lvs[f"{name}__ports_{a}_{b}"][0]]
    record_property("detail", f"{len(_swaps(name))} swaps, missed: {missed or 'none'}")
    assert LVS.ok(lvs.differences(*damaged_cdl_lvs[name]))
    for a, b in _swaps(name):
        assert not LVS.ok(lvs.differences(*damaged_cdl_lvs[f"{name}__ports_{a}_{b}"])), (a, b)


@pytest.mark.parametrize("name", cells.names())
def test_a_device_size_just_past_the_comparers_tolerance_fails_lvs(damaged_cdl_lvs, name, record_property):
    """Each way, on W and on L; the clean cell in the same run matches."""
    verdicts = {_size_tag(*c): LVS.ok(lvs.differences(*damaged_cdl_lvs[f"{name}__{_size_tag(*c)}"])) for c in SIZES}
    record_property("detail", f"{_size_device(name, 'w')} W, {_size_device(name, 'l')} L: " +
                    " ".join(f"{k} {'match' if v else 'mismatch'}" for k, v in verdicts.items()))
    assert LVS.ok(lvs.differences(*damaged_cdl_lvs[name]))
    for key, match in verdicts.items():
        assert match == key.endswith("inside"), key


# --- the issues' case: shared/cases/c-lvs-port-order ------------------------

def _case_rows(folder):
    """[(file, expected)] from the case's table: `file` | change | match|mismatch."""
    rows = []
    for line in open(os.path.join(folder, "README.md")):
        m = re.match(r"\|\s*`([^`]+\.cdl)`\s*\|.*\|\s*(match|mismatch)\s*\|\s*$", line)
        if m:
            rows.append(m.groups())
    if not rows:
        raise AssertionError(f"no row of files and verdicts in {folder}/README.md")
    return rows


def test_the_case_of_swapped_ports_and_a_wider_device(lib, record_property):
    """Each CDL of the case against its cell as built, beside the cell's own
    CDL (which must still match), all in one run."""
    folder = case_dir("c-lvs-port-order")
    rows = _case_rows(folder)

    def make():
        views = {}
        for k, (f, _) in enumerate(rows):
            name = f.split(".")[0]
            views[name] = (gds_of(lib, name), open(cdl_of(lib, name)).read(), cells.get(name).pins)
            copy, v = _copy(lib, name, f"case{k}", open(os.path.join(folder, f)).read())
            views[copy] = v
        return views
    res = lvs_views("lvs_case_port_order", make)
    said = {f: "match" if LVS.ok(lvs.differences(*res[f"{f.split('.')[0]}__case{k}"])) else "mismatch"
            for k, (f, _) in enumerate(rows)}
    record_property("detail", "; ".join(f"{f}: {v}" for f, v in said.items()))
    assert said == dict(rows)
    for f, _ in rows:
        assert LVS.ok(lvs.differences(*res[f.split(".")[0]])), f"{f.split('.')[0]}'s own CDL"


def test_a_missing_case_or_a_case_without_verdicts_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        case_dir("c-nokit")
    (tmp_path / "README.md").write_text("| `lm_c2_1.cdl` | no verdict column |\n")
    with pytest.raises(AssertionError):
        _case_rows(str(tmp_path))
