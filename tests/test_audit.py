"""The Liberty proven by a simulation that shares no code with the
characteriser (link_muller/checks/audit*.py): every entry type of every cell
at every corner within its band, the bench calibrated on the kit's own cells,
and every fault a library user could be hurt by caught."""
import json
import os
import re
import shutil

import pytest

from conftest import ROOT, gds_of, shared
from link_muller import cells, library, unmet
from link_muller.checks import audit as A
from link_muller.checks import audit_check as K
from link_muller.views import liberty

CORNERS = library.LIB_CORNERS
COMMITTED = os.path.join(ROOT, "library")
REPORT = os.path.join(ROOT, "reports", "audit.md")


def _lib(corner):
    with open(os.path.join(COMMITTED, liberty.file_name(corner))) as f:
        return f.read()


@pytest.fixture(scope="session")
def netlists(lib):
    """Every cell and the kit's cells extracted by Magic, once for all
    workers; the folder also holds the drivers and their calibration, made
    afresh in each run."""
    def make(d):
        shutil.rmtree(os.path.join(d, "drivers"), ignore_errors=True)
        nets = A.extract_cells(cells.names(), os.path.dirname(gds_of(lib, cells.names()[0])), d)
        nets.update(A.kit_netlists(d))
        with open(os.path.join(d, "netlists.json"), "w") as f:
            json.dump(dict(nets, _work=d), f)
    with open(os.path.join(shared("audit", make), "netlists.json")) as f:
        return json.load(f)


def measured(netlists, name, corner):
    """The audit's simulations of a cell (ours or the kit's) at a corner, once for all workers."""
    def make(d):
        if name in A.KIT_CELLS:
            from link_muller.characterisation.bench import kit_liberty
            m = A.audit_kit_cell(name, corner, netlists[name], open(kit_liberty(corner)).read(), netlists["_work"])
        else:
            m = A.audit_cell(name, corner, netlists[name], _lib(corner), netlists["_work"],
                             reference=corner == "typ")
        with open(os.path.join(d, "m.json"), "w") as f:
            json.dump(m, f)
    with open(os.path.join(shared(f"audit_{name}_{corner}", make), "m.json")) as f:
        return json.load(f)


def _report():
    with open(REPORT) as f:
        return f.read()


def _unmet_for(rows, prefix):
    """The failing rows' entry families that have no row in unmet.toml."""
    return sorted({K.family(r.entry) for r in rows if not r.ok} -
                  {K.family(r.entry) for r in rows if unmet.row_for(f"{prefix}: {K.family(r.entry)}")})


def _detail(rows):
    s = K.summary(rows)
    return "; ".join(f"{fam} {n} pts med {med:.1f}% worst {worst:+.1f}% out {bad}" if med is not None else
                     f"{fam} {n} pts out {bad}" for (fam, _), (n, med, worst, bad) in s.items())


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", cells.names())
def test_every_liberty_entry_within_its_band(netlists, name, corner, record_property):
    """Delay and transition within 10% or 3 ps, energy 15%, capacitance 10%,
    leakage 20%, recovery, removal and pulse width 10% or 5 ps; sense and
    type as simulated.  An entry outside its band is in reports/audit.md's
    list and its family in unmet.toml (`make audit` writes both figures)."""
    rows = K.compare(measured(netlists, name, corner), _lib(corner))
    record_property("detail", _detail(rows))
    assert {K.family(r.entry) for r in rows} >= {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                                  "rise_power", "fall_power", "capacitance", "rise_capacitance",
                                                  "fall_capacitance", "rise_capacitance_range",
                                                  "fall_capacitance_range", "cell_leakage_power", "leakage_power",
                                                  "timing_sense", "timing_type", "internal_power"}
    bad = {(r.cell, r.corner, r.entry, r.where.strip()) for r in rows if not r.ok}
    listed = {f for f in K.reported_failures(_report()) if f[:2] == (name, corner)}
    assert bad == listed, "reports/audit.md is stale: run `make audit`"
    assert _unmet_for(rows, "Liberty audit") == []


RACING = [n for n in cells.names() if A.race_instances(A.subject(n, ""))]


@pytest.mark.parametrize("name", RACING)
def test_every_race_and_control_has_its_checks(netlists, name):
    """Recovery, removal and min_pulse_width are there for every race and
    control the cell's behaviour has, at every corner."""
    for corner in CORNERS:
        m = measured(netlists, name, corner)
        assert m["races"] and not any(r.get("missing") for r in m["races"])
        assert m["pulses"] and not any(p.get("missing") for p in m["pulses"])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", sorted(A.KIT_CELLS))
def test_audit_bench_meets_the_kit_on_its_own_cells(netlists, name, corner, record_property):
    """The bench's calibration: the kit's sg13g2_inv_1, sg13g2_nand2_1 and
    sg13g2_dlhq_1 against the kit's Liberty, by the same bands (on the
    netlist each of the kit's figures follows: see audit.compare_kit)."""
    from link_muller.characterisation.bench import kit_liberty
    rows = K.compare_kit(measured(netlists, name, corner), open(kit_liberty(corner)).read())
    record_property("detail", _detail(rows))
    assert {K.family(r.entry) for r in rows} >= {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                                  "rise_capacitance", "leakage_power", "cell_leakage_power"}
    bad = {(r.cell, r.corner, r.entry, r.where.strip()) for r in rows if not r.ok}
    listed = {f for f in K.reported_failures(_report(), "kit") if f[:2] == (name, corner)}
    assert bad == listed, "reports/audit.md is stale: run `make audit`"
    assert _unmet_for(rows, "audit bench on the kit's cells") == []


@pytest.mark.parametrize("name", cells.names())
def test_library_table_figures_agree_with_the_audit(netlists, name, record_property):
    """reports/characterisation.md's delay, energy, leakage and input
    capacitance of each cell at typical (96.6 ps, 10 fF), against the
    audit's own simulation, by the same bands."""
    m = measured(netlists, name, "typ")
    with open(os.path.join(ROOT, "reports", "characterisation.md")) as f:
        rows = K.report_rows(m, m["reference"], f.read())
    record_property("detail", "; ".join(f"{r.entry} {r.where}: {r.liberty} vs {r.sim:.4g}" for r in rows))
    assert len(rows) >= 4 and all(r.ok for r in rows)


# --- faults a library user could be hurt by, each on a copy of the committed Liberty ---

FAULT_CELL = "lm_c2r_1"        # it has every entry type: data, clear and release arcs, races, pulses


def _cell_span(text, name):
    start = text.index(f"cell ({name})")
    end = text.find("\n  cell (", start + 1)
    return start, (len(text) if end < 0 else end)


def _group_span(text, start, header):
    """(start, end) of the group whose header matches `header` (a regex)
    at or after `start`, braces balanced."""
    m = re.compile(header).search(text, start)
    i = text.index("{", m.start())
    depth = 0
    for k in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return m.start(), k + 1
    raise ValueError("unbalanced")


def _in_cell(text, fn, cell=FAULT_CELL):
    a, b = _cell_span(text, cell)
    return text[:a] + fn(text[a:b]) + text[b:]


def _scale_values(block, factor):
    def one(m):
        return m.group(1) + re.sub(r"-?\d[\d.]*(?:e-?\d+)?", lambda v: liberty.fmt(float(v.group(0)) * factor),
                                   m.group(2)) + m.group(3)
    return re.sub(r"(values \()([^)]*)(\))", one, block)


def _scale_group(text, header, factor, table=None):
    """Every table (or the one named) of the group matched by `header` in
    the fault cell, times factor."""
    def fn(cell):
        a, b = _group_span(cell, 0, header)
        g = cell[a:b]
        if table:
            ta, tb = _group_span(g, 0, rf"\b{table} \(")
            g = g[:ta] + _scale_values(g[ta:tb], factor) + g[tb:]
        else:
            g = _scale_values(g, factor)
        return cell[:a] + g + cell[b:]
    return _in_cell(text, fn)


def _scale_attr(text, pattern, factor):
    def fn(cell):
        m = re.search(pattern, cell)
        return cell[:m.start(1)] + liberty.fmt(float(m.group(1)) * factor) + cell[m.end(1):]
    return _in_cell(text, fn)


def _timing(pin, ttype="combinational"):
    return rf'timing \(\) \{{\s*related_pin : "{pin}";\s*timing_sense : \w+;\s*timing_type : {ttype};'


def _constraint(check):
    return rf'timing \(\) \{{\s*related_pin : "A";\s*timing_type : {check}_falling;'


TABLE_FAULTS = {
    "cell_rise": (lambda t, f: _scale_group(t, _timing("A"), f, "cell_rise")),
    "cell_fall": (lambda t, f: _scale_group(t, _timing("A"), f, "cell_fall")),
    "rise_transition": (lambda t, f: _scale_group(t, _timing("A"), f, "rise_transition")),
    "fall_transition": (lambda t, f: _scale_group(t, _timing("A"), f, "fall_transition")),
    "rise_power": (lambda t, f: _scale_group(t, r'internal_power \(\) \{\s*related_pin : "A";', f, "rise_power")),
    "fall_power": (lambda t, f: _scale_group(t, r'internal_power \(\) \{\s*related_pin : "A";', f, "fall_power")),
    "capacitance": (lambda t, f: _scale_attr(t, r"pin \(A\) \{[^}]*?\bcapacitance : ([\d.e-]+);", f)),
    "rise_capacitance": (lambda t, f: _scale_attr(t, r"pin \(A\) \{[^}]*?rise_capacitance : ([\d.e-]+);", f)),
    "fall_capacitance": (lambda t, f: _scale_attr(t, r"pin \(A\) \{[^}]*?fall_capacitance : ([\d.e-]+);", f)),
    "rise_capacitance_range": (lambda t, f: _scale_attr(_scale_attr(
        t, r"pin \(A\) \{[^}]*?rise_capacitance_range \(([\d.e-]+),", f),
        r"pin \(A\) \{[^}]*?rise_capacitance_range \([\d.e-]+, ([\d.e-]+)\)", f)),
    "fall_capacitance_range": (lambda t, f: _scale_attr(_scale_attr(
        t, r"pin \(A\) \{[^}]*?fall_capacitance_range \(([\d.e-]+),", f),
        r"pin \(A\) \{[^}]*?fall_capacitance_range \([\d.e-]+, ([\d.e-]+)\)", f)),
    "cell_leakage_power": (lambda t, f: _scale_attr(t, r"cell_leakage_power : ([\d.e-]+);", f)),
    "leakage_power": (lambda t, f: _scale_attr(t, r"leakage_power \(\) \{\s*value : ([\d.e-]+);", f)),
    "recovery": (lambda t, f: _scale_group(t, _constraint("recovery"), f)),
    "removal": (lambda t, f: _scale_group(t, _constraint("removal"), f)),
    "min_pulse_width": (lambda t, f: _scale_group(t, r"timing \(\) \{\s*related_pin : \"RESET_B\";\s*"
                                                     r"timing_type : min_pulse_width;", f)),
}


def _fault_rows(netlists, text):
    return K.compare(measured(netlists, FAULT_CELL, "typ"), text)


def _failing(rows, family, where=""):
    return [r for r in rows if not r.ok and K.family(r.entry) == family and where in r.where]


@pytest.mark.parametrize("factor", (2.0, 0.5))
@pytest.mark.parametrize("entry", sorted(TABLE_FAULTS))
def test_a_table_off_by_a_factor_of_2_is_caught(netlists, entry, factor):
    """One table (or value) of each entry type, times 2 and times 0.5: the
    audit names that entry, which it passes undamaged."""
    text = _lib("typ")
    damaged = TABLE_FAULTS[entry](text, factor)
    assert damaged != text
    where = "RESET_B" if entry == "min_pulse_width" else "RESET_B_A" if entry in ("recovery", "removal") else \
        "" if "leakage" in entry else "A"
    assert not _failing(_fault_rows(netlists, text), entry, where)
    assert _failing(_fault_rows(netlists, damaged), entry, where)


def test_a_passive_internal_power_off_by_a_factor_of_2_is_caught(netlists):
    """An input pin's internal_power group that the audit passes (the first
    of the library's, cell by cell and corner by corner), times 2 and times
    0.5: the audit names it."""
    for name in cells.names():
        for corner in CORNERS:
            text = _lib(corner)
            m = measured(netlists, name, corner)
            ok = [r for r in K.compare(m, text) if r.entry == "internal_power" and r.ok]
            if ok:
                break
        if ok:
            break
    assert ok, "no input-pin internal_power passes anywhere"
    pin, when = re.match(r"(\w+) when (\S+)", ok[0].where).groups()
    for factor in (2.0, 0.5):
        def fn(cell):
            a, _ = _group_span(cell, 0, rf"pin \({pin}\) \{{")
            ga, gb = _group_span(cell, a, rf'internal_power \(\) \{{\s*when : "{re.escape(when)}";')
            return cell[:ga] + _scale_values(cell[ga:gb], factor) + cell[gb:]
        rows = K.compare(m, _in_cell(text, fn, name))
        assert _failing(rows, "internal_power", f"{pin} when {when}")


def _swap(block, a, b):
    return block.replace(f"{a} (", "@@(").replace(f"{b} (", f"{a} (").replace("@@(", f"{b} (")


def _damage_group(text, header, fn, cell=FAULT_CELL):
    def cell_fn(block):
        a, b = _group_span(block, 0, header)
        return block[:a] + fn(block[a:b]) + block[b:]
    return _in_cell(text, cell_fn, cell)


STRUCTURAL_FAULTS = {
    "cell_rise and cell_fall exchanged in one arc":
        (lambda t: _damage_group(t, _timing("A"), lambda g: _swap(g, "cell_rise", "cell_fall")), "cell_rise"),
    "rise_transition and fall_transition exchanged":
        (lambda t: _damage_group(t, _timing("A"), lambda g: _swap(g, "rise_transition", "fall_transition")),
         "rise_transition"),
    "positive_unate and negative_unate exchanged":
        (lambda t: _damage_group(t, _timing("A"), lambda g: g.replace("positive_unate", "negative_unate")),
         "timing_sense"),
    "a capacitance range with its min and max exchanged":
        (lambda t: _in_cell(t, lambda c: re.sub(r"(pin \(A\) \{[^}]*?rise_capacitance_range \()([\d.e-]+), "
                                                r"([\d.e-]+)\)", r"\g<1>\g<3>, \g<2>)", c, count=1)),
         "rise_capacitance_range"),
    "a removal group deleted":
        (lambda t: _damage_group(t, _constraint("removal"), lambda g: ""), "removal"),
    "a clear arc made combinational":
        (lambda t: _damage_group(t, _timing("RESET_B", "clear"),
                                 lambda g: g.replace("timing_type : clear;", "timing_type : combinational;")),
         "timing_type"),
}


@pytest.mark.parametrize("edges", (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")))
@pytest.mark.parametrize("name", cells.names())
def test_rise_and_fall_exchanged_are_caught_in_every_cell(netlists, name, edges):
    """The two tables of an edge pair exchanged in the arc of the cell's
    first input, at typical: the point where the cell's rise and fall tables
    lie furthest apart tells them apart in every cell (lm_c3_1's delays are
    2-3% apart at the two sampled points)."""
    text = _lib("typ")
    pin = cells.get(name).inputs[0]
    damaged = _damage_group(text, _timing(pin), lambda g: _swap(g, *edges), name)
    assert damaged != text
    m = measured(netlists, name, "typ")
    assert not _failing(K.compare(m, text), edges[0], f"{pin} ")
    assert _failing(K.compare(m, damaged), edges[0], f"{pin} ") or \
        _failing(K.compare(m, damaged), edges[1], f"{pin} ")


@pytest.mark.parametrize("fault", sorted(STRUCTURAL_FAULTS))
def test_a_structural_fault_is_caught(netlists, fault):
    text = _lib("typ")
    damage, family = STRUCTURAL_FAULTS[fault]
    damaged = damage(text)
    assert damaged != text
    assert not _failing(_fault_rows(netlists, text), family)
    assert _failing(_fault_rows(netlists, damaged), family)


def test_a_clear_arc_given_its_best_side_input_state_is_caught(netlists):
    """RESET_B -> Y fall written from the side-input state where it is
    fastest (the characteriser's first pick once) at the audited points, at
    fast_1p65V where the states differ most (A=B=1 fights the pull-up)."""
    corner = "fast_1p65V"
    text = _lib(corner)
    m = measured(netlists, FAULT_CELL, corner)
    clear = [a for a in m["arcs"] if a["pin"] == "RESET_B" and a["ein"] == "fall"]
    assert len({a["state"] for a in clear}) > 1

    def best(group):
        a, b = _group_span(group, 0, r"\bcell_fall \(")
        rows = re.search(r"values \(([^)]*)\)", group[a:b]).group(1)
        vals = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', rows)]
        for i, j in {(x["i"], x["j"]) for x in clear}:
            vals[i][j] = min(x["delay"] for x in clear if (x["i"], x["j"]) == (i, j))
        new = ", \\\n".join('"' + ", ".join(liberty.fmt(v) for v in r) + '"' for r in vals)
        return group[:a] + group[a:b].replace(rows, f" \\\n{new} \\\n") + group[b:]
    damaged = _damage_group(text, _timing("RESET_B", "clear"), best)
    assert damaged != text
    assert not _failing(K.compare(m, text), "cell_fall", "RESET_B fall")
    assert _failing(K.compare(m, damaged), "cell_fall", "RESET_B fall")
