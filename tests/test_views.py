"""Every view of every cell: LEF, Verilog and Liberty, generated from the cell's
one description and layout, read by the tools, and true to the extracted silicon."""
import json
import os
import random
import re

import pytest

import planted
from conftest import ROOT, shared, work_dir
from test_audit import _cell_span
from link_muller import cells, corners, library, report, unmet
from link_muller.characterisation import bench as B
from link_muller.characterisation import calibrate, libread, run
from link_muller.characterisation import race as R
from link_muller.checks import gates, sim_model, views as V
from link_muller.checks.gates import (CAL_DELAY, CAL_ENERGY, CAP_RANGE, DRIVE_RATIO, LEF_PORT, MAX_CAP,
                                      MODEL_MISMATCH, OFF_GRID, RESIM_DELAY, ROW_HEIGHT, SEQ_CHANGES)
from link_muller.errors import LinkMullerError
from link_muller.technology import tech
from link_muller.views import liberty

CORNERS = library.LIB_CORNERS
COMMITTED = os.path.join(ROOT, "library")
MODEL = os.path.join(COMMITTED, "link_muller.v")


def _assert_committed_is(built_dir, name):
    with open(os.path.join(built_dir, name)) as f:
        fresh = f.read()
    with open(os.path.join(COMMITTED, name)) as f:
        kept = f.read()
    assert kept == fresh, f"library/{name} is stale: run `make library` and commit"


@pytest.mark.parametrize("name", ("link_muller.lef", "link_muller.v", "link_muller_blackbox.v"))
def test_committed_layout_view_equals_regenerated(layout_views, name):
    _assert_committed_is(layout_views, name)


@pytest.mark.parametrize("name", [f for f in library.COMMITTED if f.endswith(".lib")])
def test_committed_liberty_equals_regenerated(views, name):
    _assert_committed_is(views, name)


@pytest.mark.parametrize("name", cells.names())
def test_lef_ports_are_the_layout_metal1(lib, layout_views, name):
    cell, ly, top = lib[name]
    text = open(os.path.join(layout_views, "link_muller.lef")).read()
    assert V.lef_vs_layout(text, ly, top, cell) == []


@pytest.mark.parametrize("dx, dy", [(1, 0), (-1, 0), (0, 1), (0, -1)], ids=["right", "left", "up", "down"])
def test_lef_pin_one_grid_step_off_its_shape_is_caught(lib, layout_views, dx, dy):
    """The first RECT of lm_c2_1's pin A moved by one grid step (LEF_PORT.step)."""
    cell, ly, top = lib["lm_c2_1"]
    text = open(os.path.join(layout_views, "link_muller.lef")).read()
    rect = re.search(r"PIN A\b.*?RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", text, re.S)
    x1, y1, x2, y2 = (float(rect.group(k)) for k in range(1, 5))
    step = LEF_PORT.step
    moved = f"{x1 + dx * step:.3f} {y1 + dy * step:.3f} {x2 + dx * step:.3f} {y2 + dy * step:.3f}"
    damaged = text[:rect.start(1)] + moved + text[rect.end(4):]
    assert V.lef_vs_layout(text, ly, top, cell) == []
    assert any(p.startswith("lm_c2_1.A:") for p in V.lef_vs_layout(damaged, ly, top, cell))


def test_openroad_reads_the_lef(layout_views):
    masters = V.openroad_masters(os.path.join(layout_views, "link_muller.lef"), work_dir("openroad"))
    assert set(masters) == set(cells.names())
    for name, (w, h, terms, site) in masters.items():
        assert ROW_HEIGHT.ok(h, tech().row_h) and terms == len(cells.get(name).pins) and site == "CoreSite"


def expected_arcs(cell):
    """Delay arcs the behaviour allows, the recovery/removal checks of each
    control release against the data edges it races, and each control's
    low-pulse width (OpenSTA lists it as control -> control, fall to rise)."""
    sym = {"rise": "^", "fall": "v"}
    arcs = {f"{a.pin}->{cell.outputs[0]} {sym[a.in_edge]}->{sym[a.out_edge]}" for a in B.arcs(cell)}
    arcs |= {f"{r.data}->{r.control} {sym[r.data_edge]}->^" for r in R.races(cell, liberty.CONTROL_ARCS)}
    return arcs | {f"{p.control}->{p.control} v->^" for p in R.pulses(cell, liberty.CONTROL_ARCS)}


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_liberty_with_every_arc(corner, record_property):
    arcs = V.sta_arcs(os.path.join(COMMITTED, liberty.file_name(corner)), cells.names(), work_dir("sta", corner))
    record_property("detail", "; ".join(f"{c}: {len(a)} arcs" for c, a in arcs.items()))
    for name in cells.names():
        assert arcs[name] == expected_arcs(cells.get(name))


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_liberty(corner):
    ok, out = V.yosys_reads(os.path.join(COMMITTED, liberty.file_name(corner)),
                            os.path.join(COMMITTED, "link_muller_blackbox.v"))
    assert ok, out


@pytest.mark.parametrize("name", cells.names())
def test_sequence_has_200_changes_and_every_row_of_the_truth_table(name):
    """Every (inputs, Y before) reachable one input change at a time: every hold
    case and every forced case (RESET_B/SET_B low from either state)."""
    cell = cells.get(name)
    seq = sim_model.read_sequence(cell, os.path.join(ROOT, "tests", "cases", f"{name}.vec"))
    assert SEQ_CHANGES.ok(len(seq) - 1)
    assert all(sum(a[p] != b[p] for p in cell.inputs) == 1 for a, b in zip(seq, seq[1:]))
    covered = sim_model.coverage(cell, seq)
    assert sim_model.truth_table(cell) <= covered
    assert set(sim_model.hold_cases(cell)) <= covered


def _sequence(name):
    return sim_model.read_sequence(cells.get(name), os.path.join(ROOT, "tests", "cases", f"{name}.vec"))


def _mismatches(failing):
    """The failing corners for a report: each with its count and first mismatch."""
    return "; ".join(f"{c}: {len(b)} mismatches ({b[0]})" for c, b in failing.items()) if failing else "0 mismatches"


@pytest.mark.parametrize("name", cells.names())
def test_extracted_cell_behaves_as_its_verilog_model_at_every_corner(subjects, name, record_property):
    """Every kit MOS corner (tt ss ff sf fs) at 1.20 V 25 C and at the
    voltage/temperature extremes (corners.CHECK): zero mismatches at each."""
    by_corner = sim_model.at_corners(cells.get(name), subjects[name], MODEL, _sequence(name),
                                     work_dir("simvsmodel", name))
    failing = sim_model.failing(by_corner)
    record_property("detail", f"{len(by_corner)} corners, {_mismatches(failing)}")
    assert failing == {}


CHECKED = list(corners.CHECK)
# one step past MODEL_MISMATCH's limit of none: one mismatch
PAST = [f"t={2 * (k + 1)}.0 ns A=1 B=0: extracted Y=0 model Y=1"
        for k in range(int(MODEL_MISMATCH.limit + MODEL_MISMATCH.step))]


@pytest.mark.parametrize("corner", CHECKED)
def test_one_corner_alone_one_mismatch_past_the_limit_fails_the_verdict(corner):
    """One corner one step past the limit while the other 25 have none fails,
    naming that corner alone, whichever order the corners come in; with that
    corner at none, it passes."""
    by_corner = {c: list(PAST) if c == corner else [] for c in CHECKED}
    assert sim_model.failing(by_corner) == {corner: PAST}
    assert sim_model.failing(dict(reversed(by_corner.items()))) == {corner: PAST}
    assert sim_model.failing(dict(by_corner, **{corner: []})) == {}


@pytest.mark.parametrize("damage", ("missing", "unread", "unknown"))
@pytest.mark.parametrize("corner", CHECKED)
def test_a_corner_not_run_or_not_read_is_an_error_not_a_pass(corner, damage):
    """One corner without its result, or with something not a list of
    mismatches, or a result for a corner not checked (made up as nokit)."""
    clean = {c: [] for c in CHECKED}
    by_corner, said = {"missing": ({c: b for c, b in clean.items() if c != corner}, f"no result at {corner}"),
                       "unread": (dict(clean, **{corner: None}), f"no list of mismatches at {corner}"),
                       "unknown": (dict(clean, **{f"nokit_{corner}": []}), f"not checked: nokit_{corner}")}[damage]
    with pytest.raises(LinkMullerError, match=re.escape(said)):
        sim_model.failing(by_corner)


def test_a_step_whose_y_settled_at_neither_level_is_a_mismatch():
    cell = cells.get("lm_c2_1")
    seq = _sequence("lm_c2_1")
    model = [k % 2 for k in range(len(seq))]
    assert sim_model.compare(cell, seq, model, model) == []
    assert len(sim_model.compare(cell, seq, [None] + model[1:], model)) == 1
    assert len(sim_model.compare(cell, seq, model[:-1] + [1 - model[-1]], model)) == 1


FLIP_NAME = "lm_c2_1"
FLIPS = {"first-corner-one-step": {CHECKED[0]: 1}, "last-corner-one-step": {CHECKED[-1]: 1},
         "first-and-last-corners-no-step": {CHECKED[0]: 0, CHECKED[-1]: 0}}


@pytest.mark.parametrize("case", FLIPS)
def test_one_corner_alone_one_step_off_its_model_fails_the_check(subjects, case, record_property):
    """The whole check, ngspice and Icarus at all 26 corners, on a scratch
    copy (tests/faults/one_corner_flipped.patch) in which the settled Y of
    one step, picked by a seeded draw, reads as the other value at one corner
    alone, the first of corners.CHECK or the last: that corner alone fails,
    with one mismatch, and the other 25 pass.  With no step flipped at
    either corner, all 26 pass."""
    seq = _sequence(FLIP_NAME)
    flipped = {c: random.Random(c).sample(range(len(seq)), n) for c, n in FLIPS[case].items()}
    d = work_dir("simvsmodel_flipped", case)
    copy = planted.plant("one_corner_flipped", os.path.join(d, "copy"))
    subject = subjects[FLIP_NAME]
    with open(os.path.join(d, "args.json"), "w") as f:
        json.dump({"name": FLIP_NAME, "spice": subject.spice, "ports": subject.ports, "drive": subject.drive,
                   "model": MODEL, "vec": os.path.join(ROOT, "tests", "cases", f"{FLIP_NAME}.vec"),
                   "flipped": flipped}, f)
    by_corner = planted.run(copy, "import json\nfrom link_muller import cells\n"
                            "from link_muller.characterisation import run\nfrom link_muller.checks import sim_model\n"
                            "a = json.load(open('args.json'))\ncell = cells.get(a['name'])\n"
                            "s = run.Subject(cell.name, list(cell.inputs), list(cell.outputs), cell.next_state, "
                            "a['spice'], a['ports'], a['drive'])\nsim_model.FLIPPED = a['flipped']\n"
                            "print(json.dumps(sim_model.at_corners(cell, s, a['model'], "
                            "sim_model.read_sequence(cell, a['vec']), 'run')))", d)
    failing = sim_model.failing(by_corner)
    record_property("detail", f"steps flipped {flipped}: {_mismatches(failing)}")
    assert {c: len(b) for c, b in by_corner.items()} == {c: len(flipped.get(c, [])) for c in CHECKED}
    assert list(failing) == [c for c, steps in flipped.items() if steps]


@pytest.mark.parametrize("vdd", (1.08, 1.2, 1.65))
def test_a_settled_y_just_inside_and_just_outside_its_logic_thresholds(vdd):
    """A settled Y a millivolt inside Y_HIGH or Y_LOW of VDD reads 1 or 0;
    at the threshold it reads neither (a mismatch whatever the model says)."""
    hi, lo = gates.Y_HIGH.limit * vdd, gates.Y_LOW.limit * vdd
    assert sim_model.logic(hi + 0.001, vdd) == 1 and sim_model.logic(hi, vdd) is None
    assert sim_model.logic(lo - 0.001, vdd) == 0 and sim_model.logic(lo, vdd) is None


def test_model_without_its_hold_state_is_caught(subjects):
    text = open(MODEL).read()
    damaged = re.sub(r"(\t\t\? [^:\n]+: [01x] : )-;", r"\g<1>0;", text)   # holding rows now reset Y
    assert damaged != text
    path = os.path.join(work_dir("simvsmodel", "nohold"), "link_muller_nohold.v")
    with open(path, "w") as f:
        f.write(damaged)
    bad = sim_model.at_corners(cells.get("lm_c2_1"), subjects["lm_c2_1"], path, _sequence("lm_c2_1"),
                               work_dir("simvsmodel", "nohold"), ("typ",))
    assert list(sim_model.failing(bad, ("typ",))) == ["typ"]


def _picked(name):
    """One arc and one table point off the first index, picked per cell by a seeded draw."""
    rng = random.Random(name)
    arc = rng.choice(B.arcs(cells.get(name)))
    slews, loads = B.kit_indices(run.drive_of(name))
    return arc, rng.randrange(1, len(slews)), rng.randrange(1, len(loads))


def _resim(subjects, name, arc, i, j, tag):
    slews, loads = B.kit_indices(run.drive_of(name))
    return V.resimulate(subjects[name], "typ", arc, slews[i], loads[j], work_dir("resim", name, tag))[0]


def _resim_error(lib_text, name, arc, i, j, d):
    """The Liberty's delay against the simulated one d, in % (RESIM_DELAY judges it)."""
    slews, loads = B.kit_indices(run.drive_of(name))
    table = V.liberty_value(lib_text, name, arc.pin, f"cell_{arc.out_edge}", i, j)
    return (table / d - 1) * 100, f"{arc.pin} {arc.in_edge} at ({slews[i]} ns, {loads[j]} pF): " \
                                  f"Liberty {table:.4f} ns, simulated {d:.4f} ns"


@pytest.mark.parametrize("name", cells.names())
def test_liberty_arc_resimulated_from_scratch(subjects, name, record_property):
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    arc, i, j = _picked(name)
    err, what = _resim_error(text, name, arc, i, j, _resim(subjects, name, arc, i, j, "committed"))
    record_property("detail", f"{what}, {err:+.1f}%")
    assert RESIM_DELAY.ok(err)


def _set_entry(text, name, group, i, j, value):
    """The Liberty with entry [i][j] of the first table after the group
    header `group` (a regex) in cell `name` set to value."""
    start = text.index(f"cell ({name})")
    g = re.compile(group, re.S).search(text, start)
    m = re.compile(r"values \((.*?)\);", re.S).search(text, g.end())
    assert "timing ()" not in text[g.end():m.start()], f"{group}: no table of its own"
    row = list(re.finditer(r'"([^"]*)"', m.group(1)))[i]
    vals = [float(v) for v in row.group(1).split(",")]
    vals[j] = value
    a, b = m.start(1) + row.start(1), m.start(1) + row.end(1)
    return text[:a] + ", ".join(liberty.fmt(v) for v in vals) + text[b:]


def _arc_group(arc):
    return rf'timing \(\) \{{\s*related_pin : "{arc.pin}";\s*timing_sense : \w+;\s*timing_type : \w+;' \
           rf'(?:(?!timing \(\)).)*?\bcell_{arc.out_edge} \('


@pytest.mark.parametrize("edge", ("rise", "fall"))
def test_a_liberty_delay_just_past_its_band_is_caught(subjects, edge, record_property):
    """lm_c2_1's cell_<edge> at a seeded arc and point set to the simulated
    delay times 1 +/- (band - step), which passes, and 1 +/- (band + step),
    which fails, on both sides (RESIM_DELAY)."""
    name = "lm_c2_1"
    arc = random.Random(f"{name} {edge}").choice([a for a in B.arcs(cells.get(name)) if a.out_edge == edge])
    i, j = _picked(name)[1:]
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    d = _resim(subjects, name, arc, i, j, f"band_{edge}")
    band, step = RESIM_DELAY.limit, RESIM_DELAY.step
    got = {}
    for side in (1, -1):
        for where, pct in (("inside", band - step), ("past", band + step)):
            damaged = _set_entry(text, name, _arc_group(arc), i, j, d * (1 + side * pct / 100))
            err, _ = _resim_error(damaged, name, arc, i, j, d)
            got[(side, where)] = (round(err, 2), RESIM_DELAY.ok(err))
    record_property("detail", f"{arc.pin} {arc.in_edge} -> Y {edge}: {got}")
    assert all(ok == (where == "inside") for (_, where), (_, ok) in got.items())


RACING = [n for n in cells.names() if R.races(cells.get(n), liberty.CONTROL_ARCS)]


def _race_of(name):
    return random.Random(name).choice(R.races(cells.get(name), liberty.CONTROL_ARCS))


def _constraint_group(race, check):
    return (rf'pin \({race.control}\).*?related_pin : "{race.data}";\s*'
            rf'timing_type : {check}_{liberty.EDGE_ING[race.data_edge]};')


def _race_point(subjects, lib_text, name, race, i, j, tag):
    """At table point (i, j): (recovery as the table says, removal as the
    table says), each judged on both sides of the Liberty value by the
    margin gates.race_margin gives: a data edge the margin after the
    recovery value lets Y complete its move (within 10% push-out), one the
    margin before it does not; a data edge the margin before minus the
    removal value leaves Y (moves it less than 10% of VDD), one the margin
    after it does not."""
    c_slews, d_slews = R.constraint_indices()
    rec = V.liberty_constraint(lib_text, name, race.control, race.data,
                               f"recovery_{liberty.EDGE_ING[race.data_edge]}", i, j)
    rem = V.liberty_constraint(lib_text, name, race.control, race.data,
                               f"removal_{liberty.EDGE_ING[race.data_edge]}", i, j)
    m = gates.race_margin(c_slews[i], d_slews[j])
    out = V.race_outcomes(subjects[name], "typ", race, i, j, [rec + m, rec - m, -rem - m, -rem + m],
                          work_dir("race", name, tag, f"{i}{j}"))
    return (out[0][0] and not out[1][0], out[2][1] and not out[3][1]), rec, rem


def _race_check(subjects, lib_text, name, tag):
    """Re-simulate one race (seeded pick) at every point of its table; per
    point, True where both checks behave as the table says."""
    race = _race_of(name)
    c_slews, d_slews = R.constraint_indices()
    sides, seen = [], []
    for i, sc in enumerate(c_slews):
        for j, sd in enumerate(d_slews):
            (a, b), rec, rem = _race_point(subjects, lib_text, name, race, i, j, tag)
            sides.append(a and b)
            seen.append(f"({sc}, {sd}) ns: recovery {rec:.4f} removal {rem:.4f}")
    return sides, f"{race.key}: " + "; ".join(seen)


@pytest.mark.parametrize("name", RACING)
def test_recovery_and_removal_resimulated_from_scratch(subjects, name, record_property):
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    sides, seen = _race_check(subjects, text, name, "committed")
    record_property("detail", f"{seen}; sides {sides}")
    assert all(sides)


# Where a criterion switches, scanned in SCAN steps twice over (the second
# scan inside the first's bracket): brackets below 1% of the smallest margin.
SCAN = 20


def _switch(outcome, lo, hi):
    """(a, b): the two closest points, a < b, on either side of the one
    place where outcome(x) (a list of booleans for a list of x) changes."""
    for _ in range(2):
        xs = [lo + (hi - lo) * k / SCAN for k in range(SCAN + 1)]
        got = outcome(xs)
        flips = [k for k in range(SCAN) if got[k] != got[k + 1]]
        assert len(flips) == 1, f"the criterion is not monotone over {xs[0]:.5f}..{xs[-1]:.5f} ns: {got}"
        lo, hi = xs[flips[0]], xs[flips[0] + 1]
    return lo, hi


def test_recovery_and_removal_just_past_their_margin_are_caught(subjects, record_property):
    """One race of lm_c2r_1 at its first table point, where the margin is
    smallest: the boundary of each criterion scanned to a bracket r, then the
    Liberty value set r inside the margin on either side (the check passes)
    and r past it (the check fails)."""
    name = RACING[0]
    race, i, j = _race_of(name), 0, 0
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    m = gates.race_margin(*(s[0] for s in R.constraint_indices()))

    def outcome(k):
        return lambda xs: [o[k] for o in V.race_outcomes(subjects[name], "typ", race, i, j, xs,
                                                         work_dir("race", name, "scan"))]
    rec = V.liberty_constraint(text, name, race.control, race.data,
                               f"recovery_{liberty.EDGE_ING[race.data_edge]}", i, j)
    rem = V.liberty_constraint(text, name, race.control, race.data,
                               f"removal_{liberty.EDGE_ING[race.data_edge]}", i, j)
    b_lo, b_hi = _switch(outcome(0), rec - m, rec + m)        # recovery met from b_hi on
    c_lo, c_hi = _switch(outcome(1), -rem - m, -rem + m)      # removal met up to c_lo
    r = max(b_hi - b_lo, c_hi - c_lo)
    cases = {("recovery", "low", "past"): b_lo - m - r, ("recovery", "low", "inside"): b_hi - m + r,
             ("recovery", "high", "past"): b_hi + m + r, ("recovery", "high", "inside"): b_lo + m - r,
             ("removal", "high", "past"): m + r - c_lo, ("removal", "high", "inside"): m - r - c_hi,
             ("removal", "low", "past"): -m - r - c_hi, ("removal", "low", "inside"): -m + r - c_lo}
    got = {}
    for (check, side, where), value in cases.items():
        damaged = _set_entry(text, name, _constraint_group(race, check), i, j, value)
        (a, b), _, _ = _race_point(subjects, damaged, name, race, i, j, f"margin_{check}_{side}_{where}")
        got[(check, side, where)] = a if check == "recovery" else b
    record_property("detail", f"{race.key}: margin {m * 1e3:.2f} ps, bracket {r * 1e3:.3f} ps; {got}")
    assert r < 0.01 * m
    assert all(ok == (where == "inside") for (_, _, where), ok in got.items())


OFF_GRID_ROW = "recovery/removal between table points"      # its row in unmet.toml, while not met
RACES = [(n, r) for n in RACING for r in R.races(cells.get(n), liberty.CONTROL_ARCS)]


def _off_grid_sim(subjects, name, race):
    """The race's recovery and removal at its off-grid point, searched
    afresh once for all workers."""
    def make(d):
        got, _ = V.off_grid(subjects[name], cells.get(name), race,
                            open(os.path.join(COMMITTED, liberty.file_name("typ"))).read(), d)
        with open(os.path.join(d, "sim.json"), "w") as f:
            json.dump([got["recovery"][1], got["removal"][1]], f)
    with open(os.path.join(shared(f"off_grid_{name}_{race.key}", make), "sim.json")) as f:
        return json.load(f)


def _off_grid(subjects, name, race, text):
    return V.off_grid(subjects[name], cells.get(name), race, text, None, sim=_off_grid_sim(subjects, name, race))


@pytest.mark.parametrize("name,race", RACES, ids=[f"{n}-{r.key}" for n, r in RACES])
def test_recovery_and_removal_between_table_points_within_10_percent_or_5_ps(subjects, name, race,
                                                                              record_property):
    """Every race's tables: a point between their points (seeded pick),
    searched afresh, lands within 10% or 5 ps (the larger: gates.OFF_GRID)
    of what a tool interpolates; the report holds the same figures, and
    while one misses the unmet list holds the row (its value, the report's
    worst, is checked in test_unmet)."""
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    got, (sc, sd) = _off_grid(subjects, name, race, text)
    record_property("detail", f"{race.key} at ({sc:.4f}, {sd:.4f}) ns: " + "; ".join(
        f"{k} Liberty {lib:.4f} simulated {sim:.4f} ns ({e:+.1f}%, {V.band_share(lib, sim):.2f} of the band)"
        for k, (lib, sim, e, _) in got.items()))
    reported = report.off_grid_rows(open(os.path.join(ROOT, "reports", "characterisation.md")).read())
    assert reported[(name, race.key)] == report.off_grid_figures(got), "reports/ stale: `make report`"
    assert all(OFF_GRID.ok(lib, sim) for lib, sim, _, _ in got.values()) or unmet.row_for(OFF_GRID_ROW) is not None


def test_constraint_tables_reduced_to_their_corners_miss_between_them(subjects, record_property):
    """At the same off-grid points, searched once: the shipped tables land
    within gates.OFF_GRID everywhere, while tables of only the axis ends (as
    the library had: 2x2, linear in between; a patch on a scratch copy)
    miss in at least one race."""
    path = os.path.join(COMMITTED, liberty.file_name("typ"))
    got = [(n, r.key, _off_grid(subjects, n, r, open(path).read())) for n, r in RACES]
    full = [OFF_GRID.ok(lib, sim) for _, _, (g, _) in got for lib, sim, _, _ in g.values()]
    # the same points read by a tool from each table's four corners (tests/faults/table_corners_only.patch)
    d = work_dir("off_grid_corners_only")
    copy = planted.plant("table_corners_only", os.path.join(d, "copy"))
    with open(os.path.join(d, "points.json"), "w") as f:
        json.dump([[n, k, sc, sd] for n, k, (_, (sc, sd)) in got], f)
    libs = planted.run(copy, "import json\nfrom link_muller import cells\n"
                       "from link_muller.characterisation import race as R\n"
                       "from link_muller.checks import views as V\nfrom link_muller.views import liberty\n"
                       f"text = open({path!r}).read()\nout = []\n"
                       "for n, k, sc, sd in json.load(open('points.json')):\n"
                       "    race = next(r for r in R.races(cells.get(n), liberty.CONTROL_ARCS) if r.key == k)\n"
                       "    out.append([V.interpolated(text, cells.get(n), race, c, sc, sd) "
                       "for c in ('recovery', 'removal')])\n"
                       "print(json.dumps(out))", d)
    ends = [OFF_GRID.ok(lib, g[c][1]) for (_, _, (g, _)), pair in zip(got, libs)
            for lib, c in zip(pair, ("recovery", "removal"))]
    record_property("detail", f"outside the band: shipped {full.count(False)}, ends only {ends.count(False)} "
                              f"of {len(full)}")
    assert all(full) and not all(ends)


PULSED = [n for n in cells.names() if R.pulses(cells.get(n), liberty.CONTROL_ARCS)]


def _mpw_margin(sc):
    return gates.MPW_MARGIN.limit * R.tolerance(sc, 0)


def _mpw_point(subjects, lib_text, name, control, i, tag):
    """At control slew i: a low pulse the margin over the Liberty's
    min_pulse_width leaves Y at the forced value in every pulse case, one
    the margin under it fails in at least one."""
    w = V.liberty_mpw(lib_text, name, control)[i]
    m = _mpw_margin(R.constraint_indices()[0][i])
    outs = [V.pulse_outcomes(subjects[name], "typ", p, i, [w + m, w - m], work_dir("mpw", name, tag, f"{p.key}{i}"))
            for p in R.pulses(cells.get(name), liberty.CONTROL_ARCS) if p.control == control]
    return all(o[0] for o in outs) and not all(o[1] for o in outs), w


def _mpw_check(subjects, lib_text, name, tag):
    pulses = R.pulses(cells.get(name), liberty.CONTROL_ARCS)
    ok, seen = [], []
    for control in sorted({p.control for p in pulses}):
        for i, sc in enumerate(R.constraint_indices()[0]):
            good, w = _mpw_point(subjects, lib_text, name, control, i, tag)
            ok.append(good)
            seen.append(f"{control} at {sc} ns: {w:.4f} ns")
    return ok, "; ".join(seen)


@pytest.mark.parametrize("name", PULSED)
def test_min_pulse_width_resimulated_from_scratch(subjects, name, record_property):
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    ok, seen = _mpw_check(subjects, text, name, "committed")
    record_property("detail", f"{seen}; {ok}")
    assert all(ok)


def test_min_pulse_width_just_past_its_margin_is_caught(subjects, record_property):
    """The first control of the first pulsed cell at its smallest slew: the
    shortest pulse that forces Y in every case scanned to a bracket r, then
    the Liberty's min_pulse_width set r inside the margin on either side
    (passes) and r past it (fails)."""
    name = PULSED[0]
    control = sorted({p.control for p in R.pulses(cells.get(name), liberty.CONTROL_ARCS)})[0]
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    w = V.liberty_mpw(text, name, control)[0]
    m = _mpw_margin(R.constraint_indices()[0][0])
    pulses = [p for p in R.pulses(cells.get(name), liberty.CONTROL_ARCS) if p.control == control]

    def forced_everywhere(xs):
        outs = [V.pulse_outcomes(subjects[name], "typ", p, 0, xs, work_dir("mpw", name, "scan", p.key))
                for p in pulses]
        return [all(o[k] for o in outs) for k in range(len(xs))]
    lo, hi = _switch(forced_everywhere, w - m, w + m)
    r = hi - lo
    cases = {("low", "past"): lo - m - r, ("low", "inside"): hi - m + r,
             ("high", "past"): hi + m + r, ("high", "inside"): lo + m - r}
    group = rf'pin \({control}\).*?related_pin : "{control}";\s*timing_type : min_pulse_width;'
    got = {}
    for (side, where), value in cases.items():
        damaged = _set_entry(text, name, group, 0, 0, value)
        got[(side, where)] = _mpw_point(subjects, damaged, name, control, 0, f"margin_{side}_{where}")[0]
    record_property("detail", f"{control}: margin {m * 1e3:.2f} ps, bracket {r * 1e3:.3f} ps; {got}")
    assert r < 0.01 * m
    assert all(ok == (where == "inside") for (_, where), ok in got.items())


def test_bench_lands_within_10_percent_of_the_kit_on_sg13g2_inv_1(record_property):
    worst = calibrate.compare(work_dir("calibrate"), log=lambda *_: None)
    record_property("detail", "; ".join(f"{c} {t} {e:+.1f}%" for (c, t), (e, _) in sorted(worst.items())))
    assert set(worst) == {(c, t) for c in ("typ", "slow")
                          for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    assert all(CAL_DELAY.ok(e) for e, _ in worst.values())


@pytest.fixture(scope="session")
def power_calibration():
    return calibrate.compare_power(work_dir("calibrate_power"), corners=("typ", "slow"), log=lambda *_: None)


def _rows(rows, quantity):
    return "; ".join(f"{nl} {c} {cell} {pin} {v[2]:+.1f}%" for (nl, c, cell, q, pin), v in sorted(rows.items())
                     if q == quantity)


def test_bench_meets_the_kit_on_capacitance_energy_and_leakage(power_calibration, record_property):
    """On sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_dlhq_1 at typical and slow:
    input capacitance within 10%, internal energy per cycle within 15% (mean
    over the grid, and every point up to 0.108 pF), leakage within 15% of the
    kit's Liberty (calibrate.LIMITS says on which netlist, and why)."""
    record_property("detail", " | ".join(f"{q}: {_rows(power_calibration, q)}" for q in
                                         ("rise_capacitance", "fall_capacitance", "energy_mean_error", "leakage")))
    assert {k[3] for k in power_calibration} >= {"rise_capacitance", "fall_capacitance", "energy_mean_error",
                                                  "energy_worst", "leakage"}
    assert calibrate.failures(power_calibration) == []


def test_energy_check_fails_on_magics_extraction(power_calibration, record_property):
    """The same energy check on Magic's extraction of the kit's cells fails: the
    kit's energies leave out the output wiring that Magic adds (so the check
    can fail, and the extraction's share is known)."""
    over = [(k, v) for k, v in power_calibration.items() if k[0] == "extracted" and k[3] == "energy_mean_error"
            and not CAL_ENERGY.ok(v[2])]
    record_property("detail", _rows(power_calibration, "energy_mean_error"))
    assert over


def test_capacitance_as_a_slow_driver_sees_it_misses_the_kit(record_property):
    """Capacitance seen through 20x the kit inverters' resistance (nearly the
    pin's whole charge, Miller included, as the bench used to integrate it;
    tests/faults/slow_cap_driver.patch on a scratch copy) is more than 10%
    off the kit."""
    d = work_dir("calibrate_power_slow_driver")
    copy = planted.plant("slow_cap_driver", os.path.join(d, "copy"))
    rows = planted.run(copy, "import json\nfrom link_muller.characterisation import calibrate\n"
                       "rows = calibrate.compare_power('work', corners=('typ',), log=lambda *_: None, "
                       "netlists=('extracted',), what=('caps',))\n"
                       "print(json.dumps([[list(k), list(v[:3])] for k, v in rows.items()]))", d)
    rows = {tuple(k): tuple(v) for k, v in rows}
    record_property("detail", _rows(rows, "rise_capacitance"))
    assert any(k[3].endswith("capacitance") for k, _ in calibrate.failures(rows))


def test_a_bench_with_linear_ramps_misses_the_kit(record_property):
    """The calibration can fail: plain ramps (tests/faults/linear_ramps.patch
    on a scratch copy) miss the kit's own inverter by more than 10%."""
    d = work_dir("calibrate_linear")
    copy = planted.plant("linear_ramps", os.path.join(d, "copy"))
    worst = planted.run(copy, "import json\nfrom link_muller.characterisation import calibrate\n"
                        "w = calibrate.compare('work', corners=('typ',), log=lambda *_: None)\n"
                        "print(json.dumps([[c, t, e] for (c, t), (e, _) in w.items()]))", d)
    record_property("detail", "; ".join(f"{c} {t} {e:+.1f}%" for c, t, e in sorted(worst)))
    assert any(not CAL_DELAY.ok(e) for _, _, e in worst)


def test_liberty_missing_an_arc_is_caught():
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    damaged = re.sub(r'timing \(\) \{\s*related_pin : "B";', 'timing () {\n        related_pin : "A";', text,
                     count=1)
    path = os.path.join(work_dir("sta", "damaged"), liberty.file_name("typ"))
    with open(path, "w") as f:
        f.write(damaged)
    arcs = V.sta_arcs(path, ["lm_c2_1"], work_dir("sta", "damaged"))
    assert arcs["lm_c2_1"] != expected_arcs(cells.get("lm_c2_1"))


def test_broken_liberty_is_refused_by_yosys():
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    path = os.path.join(work_dir("yosys", "damaged"), "broken.lib")
    with open(path, "w") as f:
        f.write(text.replace("statetable (", "statetable (( ", 1))
    ok, _ = V.yosys_reads(path, os.path.join(COMMITTED, "link_muller_blackbox.v"))
    assert not ok


def test_lef_with_a_wrong_site_is_caught(layout_views):
    text = open(os.path.join(layout_views, "link_muller.lef")).read().replace("SITE CoreSite", "SITE NoSuchSite")
    path = os.path.join(work_dir("openroad", "damaged"), "link_muller.lef")
    with open(path, "w") as f:
        f.write(text)
    with pytest.raises(LinkMullerError, match="unknown site"):
        V.openroad_masters(path, work_dir("openroad", "damaged"))


def _drive_problems(text):
    """[cell] whose load axis or max_capacitance is not sg13g2_inv_k's."""
    bad = []
    for name in cells.names():
        k = run.drive_of(name)
        pins = dict(libread.groups(libread.cell(text, name), "pin"))
        axes = {tuple(libread.index(tg, f"cell_{e}")) for _, tg in libread.groups(pins["Y"], "timing")
                for e in ("rise", "fall") if libread.table(tg, f"cell_{e}")}
        if axes != {tuple(B.kit_indices(k)[1])} or \
                not MAX_CAP.ok(float(libread.attr(pins["Y"], "max_capacitance")), B.kit_max_capacitance(k)):
            bad.append(name)
    return bad


@pytest.mark.parametrize("corner", CORNERS)
def test_each_drive_has_the_kits_load_axis_and_max_capacitance(corner, record_property):
    """A cell of suffix _k gets the load axis and max_capacitance of the kit's
    sg13g2_inv_k (the kit doubles both per drive)."""
    text = open(os.path.join(COMMITTED, liberty.file_name(corner))).read()
    record_property("detail", ", ".join(f"{n} {B.kit_max_capacitance(run.drive_of(n))} pF" for n in cells.names()))
    assert _drive_problems(text) == []


def _capacitance_problems(text):
    """[cell.pin edge] whose *_capacitance lies outside its *_capacitance_range,
    or that has one without the other."""
    bad = []
    for name in cells.names():
        for pin, body in libread.groups(libread.cell(text, name), "pin"):
            for edge in ("rise", "fall"):
                c = libread.attr(body, f"{edge}_capacitance")
                m = re.search(rf"{edge}_capacitance_range \(([^,]+), ([^)]+)\);", body)
                if (c is None) != (m is None) or (m and not float(m.group(1)) <= float(c) <= float(m.group(2))):
                    bad.append(f"{name}.{pin} {edge}")
    return bad


@pytest.mark.parametrize("corner", CORNERS)
def test_every_input_capacitance_lies_in_its_range(corner):
    """The value is the arc state's mean, the range spans that state and every
    state where the pin's edge leaves Y alone: min <= value <= max."""
    text = open(os.path.join(COMMITTED, liberty.file_name(corner))).read()
    assert CAP_RANGE.ok(len(_capacitance_problems(text)))


@pytest.mark.parametrize("edge", ("rise", "fall"))
@pytest.mark.parametrize("side", ("high", "low"))
def test_a_capacitance_one_step_outside_its_range_is_caught(side, edge):
    """lm_c2_1 A's <edge>_capacitance set to its range's end (passes) and one
    printed step beyond it (CAP_RANGE.step of the value: fails)."""
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    block = re.search(r"cell \(lm_c2_1\) \{.*?pin \(A\) \{", text, re.S).end()
    rng = re.compile(rf"{edge}_capacitance_range \(([^,]+), ([^)]+)\);").search(text, block)
    val = re.compile(rf"\b{edge}_capacitance : ([^;]+);").search(text, block)
    end = float(rng.group(1 if side == "low" else 2))
    past = end * (1 + (CAP_RANGE.step if side == "high" else -CAP_RANGE.step))
    at, beyond = (text[:val.start(1)] + liberty.fmt(v) + text[val.end(1):] for v in (end, past))
    assert CAP_RANGE.ok(len(_capacitance_problems(at)))
    assert _capacitance_problems(beyond) == [f"lm_c2_1.A {edge}"]


@pytest.mark.parametrize("side", (1, -1), ids=("high", "low"))
def test_a_max_capacitance_one_step_off_its_drive_is_caught(side):
    """lm_c2_2's max_capacitance one MAX_CAP.step above or below sg13g2_inv_2's."""
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    m = re.search(r"cell \(lm_c2_2\) \{.*?max_capacitance : ([\d.]+);", text, re.S)
    off = B.kit_max_capacitance(2) + side * MAX_CAP.step
    same = text[:m.start(1)] + f"{B.kit_max_capacitance(2):g}" + text[m.end(1):]
    damaged = text[:m.start(1)] + f"{off:.6f}" + text[m.end(1):]
    assert _drive_problems(same) == [] and _drive_problems(damaged) == ["lm_c2_2"]


def _delay_at(text, name, pin, edge, slew_i, load):
    """cell_<edge> of pin's arc at slew index slew_i, interpolated to load."""
    for tg in libread.timing(libread.cell(text, name), "Y", pin):
        t = libread.table(tg, f"cell_{edge}")
        if t:
            ld = libread.index(tg, f"cell_{edge}")
            j = max(k for k in range(len(ld) - 1) if ld[k] <= load)
            u = (load - ld[j]) / (ld[j + 1] - ld[j])
            return t[slew_i][j] * (1 - u) + t[slew_i][j + 1] * u
    return None


def _drive_2_slower(text, family):
    """[(pin, edge, slew index)] where the _2 cell is not faster than its _1
    at the _1 axis's last load; and the ratios seen."""
    load = B.kit_indices(1)[1][-1]
    slow, seen = [], []
    for pin in cells.get(f"{family}_1").inputs:
        for edge in ("rise", "fall"):
            for i in range(len(B.kit_indices(1)[0])):
                d1 = _delay_at(text, f"{family}_1", pin, edge, i, load)
                if d1 is None:
                    continue
                d2 = _delay_at(text, f"{family}_2", pin, edge, i, load)
                seen.append(d2 / d1)
                if not DRIVE_RATIO.ok(d2 / d1):
                    slow.append((pin, edge, i))
    return slow, seen


@pytest.mark.parametrize("family", ["lm_c2", "lm_c2r", "lm_c2s", "lm_c3"])
def test_drive_2_is_faster_than_drive_1_at_drive_1s_largest_load(family, record_property):
    """Every arc of the _2 cell beats its _1 twin at the _1 axis's last load
    (0.3 pF), at every slew, every corner (lm_c2r_2's reset arc was slower)."""
    seen, slow = [], {}
    for corner in CORNERS:
        s, r = _drive_2_slower(open(os.path.join(COMMITTED, liberty.file_name(corner))).read(), family)
        seen += r
        if s:
            slow[corner] = s
    record_property("detail", f"_2/_1 delay at 0.3 pF: {min(seen):.2f}-{max(seen):.2f}")
    assert slow == {}


def _as_copy_of(text, src, dst, scale):
    """The Liberty with cell dst replaced by src's, its delay tables times scale."""
    (a, b), (c, d) = _cell_span(text, src), _cell_span(text, dst)

    def scaled(m):
        return m.group(1) + re.sub(r"-?\d[\d.]*(?:e-?\d+)?", lambda v: liberty.fmt(float(v.group(0)) * scale),
                                   m.group(2)) + m.group(3)
    body = re.sub(r"(cell_(?:rise|fall) \(\w+\) \{[^}]*?values \()([^)]*)(\))", scaled, text[a:b])
    return text[:c] + body.replace(f"cell ({src})", f"cell ({dst})", 1) + text[d:]


@pytest.mark.parametrize("scale, faster", [(1.0, False), (1 - DRIVE_RATIO.step, True)],
                         ids=["exactly as fast", "one step faster"])
def test_a_drive_2_exactly_as_fast_as_its_drive_1_is_caught(scale, faster):
    """lm_c2_2 written as lm_c2_1's copy: caught; with every delay one
    printed step (DRIVE_RATIO.step) shorter: passes."""
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    damaged = _as_copy_of(text, "lm_c2_1", "lm_c2_2", scale)
    assert (_drive_2_slower(damaged, "lm_c2")[0] == []) == faster


def test_a_drive_2_slower_than_its_drive_1_is_caught():
    """The typical Liberty with lm_c2r_1 and lm_c2r_2 exchanged."""
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    damaged = text.replace("cell (lm_c2r_1)", "cell (TMP)").replace("cell (lm_c2r_2)", "cell (lm_c2r_1)") \
        .replace("cell (TMP)", "cell (lm_c2r_2)")
    assert _drive_2_slower(damaged, "lm_c2r")[0]