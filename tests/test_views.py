"""Every view of every cell: LEF, Verilog and Liberty, generated from the cell's
one description and layout, read by the tools, and true to the extracted silicon."""
import os
import random
import re

import pytest

from conftest import ROOT, gds_of, work_dir
from link_muller import cells, library
from link_muller.characterisation import bench as B
from link_muller.characterisation import calibrate, run
from link_muller.characterisation import race as R
from link_muller.checks import sim_model, views as V
from link_muller.errors import LinkMullerError
from link_muller.views import liberty

CORNERS = ("typ", "slow", "fast")
COMMITTED = os.path.join(ROOT, "library")


@pytest.mark.parametrize("name", library.COMMITTED)
def test_committed_view_equals_regenerated(views, name):
    with open(os.path.join(views, name)) as f:
        fresh = f.read()
    with open(os.path.join(COMMITTED, name)) as f:
        kept = f.read()
    assert kept == fresh, f"library/{name} is stale: run `make library` and commit"


def test_one_cell_characterises_in_under_60_s_on_8_cores(views):
    elapsed = float(open(os.path.join(views, "build_seconds")).read())
    per_cell_8_cores = elapsed / len(cells.names()) * len(os.sched_getaffinity(0)) / 8
    assert per_cell_8_cores < 60


@pytest.mark.parametrize("name", cells.names())
def test_lef_ports_are_the_layout_metal1(lib, views, name):
    cell, ly, top = lib[name]
    text = open(os.path.join(views, "link_muller.lef")).read()
    assert V.lef_vs_layout(text, ly, top, cell) == []


def test_lef_pin_moved_off_its_shape_is_caught(lib, views):
    cell, ly, top = lib["lm_c2_1"]
    text = open(os.path.join(views, "link_muller.lef")).read()
    pin_a = re.search(r"PIN A\b.*?RECT ([-\d.]+) ", text, re.S)
    x = float(pin_a.group(1))
    damaged = text[:pin_a.start(1)] + f"{x + 0.1:g}" + text[pin_a.end(1):]
    problems = V.lef_vs_layout(damaged, ly, top, cell)
    assert any(p.startswith("lm_c2_1.A:") for p in problems)


def test_openroad_reads_the_lef(views):
    masters = V.openroad_masters(os.path.join(views, "link_muller.lef"), work_dir("openroad"))
    assert set(masters) == set(cells.names())
    for name, (w, h, terms, site) in masters.items():
        assert h == pytest.approx(3.78) and terms == len(cells.get(name).pins) and site == "CoreSite"


def expected_arcs(cell):
    """Delay arcs the behaviour allows, and the recovery/removal checks of each
    control release against the data edges it races."""
    sym = {"rise": "^", "fall": "v"}
    arcs = {f"{a.pin}->{cell.outputs[0]} {sym[a.in_edge]}->{sym[a.out_edge]}" for a in B.arcs(cell)}
    return arcs | {f"{r.data}->{r.control} {sym[r.data_edge]}->^" for r in R.races(cell, liberty.CONTROL_ARCS)}


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_liberty_with_every_arc(views, corner, record_property):
    arcs = V.sta_arcs(os.path.join(views, liberty.file_name(corner)), cells.names(), work_dir("sta", corner))
    record_property("detail", "; ".join(f"{c}: {len(a)} arcs" for c, a in arcs.items()))
    for name in cells.names():
        assert arcs[name] == expected_arcs(cells.get(name))


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_liberty(views, corner):
    ok, out = V.yosys_reads(os.path.join(views, liberty.file_name(corner)),
                            os.path.join(views, "link_muller_blackbox.v"))
    assert ok, out


@pytest.mark.parametrize("name", cells.names())
def test_sequence_has_200_changes_and_every_row_of_the_truth_table(name):
    """Every (inputs, Y before) reachable one input change at a time: every hold
    case and every forced case (RESET_B/SET_B low from either state)."""
    cell = cells.get(name)
    seq = sim_model.read_sequence(cell, os.path.join(ROOT, "tests", "cases", f"{name}.vec"))
    assert len(seq) - 1 >= 200
    assert all(sum(a[p] != b[p] for p in cell.inputs) == 1 for a, b in zip(seq, seq[1:]))
    covered = sim_model.coverage(cell, seq)
    assert sim_model.truth_table(cell) <= covered
    assert set(sim_model.hold_cases(cell)) <= covered


@pytest.fixture(scope="session")
def subjects(lib):
    return {n: run.subject_from_gds(lib[n][0], gds_of(lib, n), work_dir("extract")) for n in cells.names()}


def _compare(subjects, views, name, corner, model, tag):
    cell = cells.get(name)
    seq = sim_model.read_sequence(cell, os.path.join(ROOT, "tests", "cases", f"{name}.vec"))
    spice = sim_model.spice_run(subjects[name], corner, seq, work_dir("simvsmodel", name, corner))
    verilog = sim_model.icarus_run(cell, model, seq, work_dir("simvsmodel", name, tag))
    return sim_model.compare(cell, seq, spice, verilog)


@pytest.mark.parametrize("corner", ("typ", "slow"))
@pytest.mark.parametrize("name", cells.names())
def test_extracted_cell_behaves_as_its_verilog_model(subjects, views, name, corner, record_property):
    bad = _compare(subjects, views, name, corner, os.path.join(views, "link_muller.v"), "model")
    record_property("detail", f"{len(bad)} mismatches" + (": " + "; ".join(bad[:3]) if bad else ""))
    assert bad == []


def test_model_without_its_hold_state_is_caught(subjects, views):
    text = open(os.path.join(views, "link_muller.v")).read()
    damaged = re.sub(r"(\t\t[01x ]+: [01x] : )-;", r"\g<1>0;", text)   # holding rows now reset Y
    assert damaged != text
    path = os.path.join(work_dir("simvsmodel", "nohold"), "link_muller_nohold.v")
    with open(path, "w") as f:
        f.write(damaged)
    bad = _compare(subjects, views, "lm_c2_1", "typ", path, "nohold")
    assert bad


def _picked(name):
    """One arc and one table point off the first index, picked per cell by a seeded draw."""
    rng = random.Random(name)
    arc = rng.choice(B.arcs(cells.get(name)))
    slews, loads = B.kit_indices()
    return arc, rng.randrange(1, len(slews)), rng.randrange(1, len(loads))


def _resim_error(subjects, lib_text, name, tag):
    arc, i, j = _picked(name)
    slews, loads = B.kit_indices()
    d, t = V.resimulate(subjects[name], "typ", arc, slews[i], loads[j], work_dir("resim", name, tag))
    table = V.liberty_value(lib_text, name, arc.pin, f"cell_{arc.out_edge}", i, j)
    return (table / d - 1) * 100, f"{arc.pin} {arc.in_edge} at ({slews[i]} ns, {loads[j]} pF): " \
                                  f"Liberty {table:.4f} ns, simulated {d:.4f} ns"


@pytest.mark.parametrize("name", cells.names())
def test_liberty_arc_resimulated_from_scratch(subjects, name, record_property):
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    err, what = _resim_error(subjects, text, name, "committed")
    record_property("detail", f"{what}, {err:+.1f}%")
    assert abs(err) <= 10


def test_halved_liberty_delay_is_caught(subjects):
    name = "lm_c2_1"
    arc, i, j = _picked(name)
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    value = V.liberty_value(text, name, arc.pin, f"cell_{arc.out_edge}", i, j)
    damaged = text.replace(liberty.fmt(value), liberty.fmt(value / 2))
    assert damaged != text
    err, _ = _resim_error(subjects, damaged, name, "halved")
    assert abs(err) > 10


RACING = [n for n in cells.names() if R.races(cells.get(n), liberty.CONTROL_ARCS)]


def _race_check(subjects, lib_text, name, tag):
    """Re-simulate one race (seeded pick) at every point of its table, on both
    sides of its Liberty recovery and removal values; per point, True where
    each side behaves as the table says."""
    race = random.Random(name).choice(R.races(cells.get(name), liberty.CONTROL_ARCS))
    edge = liberty.EDGE_ING[race.data_edge]
    slews = B.kit_constraint_indices()
    sides, seen = [], []
    for i, sc in enumerate(slews):
        for j, sd in enumerate(slews):
            rec = V.liberty_constraint(lib_text, name, race.control, race.data, f"recovery_{edge}", i, j)
            rem = V.liberty_constraint(lib_text, name, race.control, race.data, f"removal_{edge}", i, j)
            m = 0.005 + 0.01 * (sc + sd)     # above the bisection's resolution at every table point
            out = V.race_outcomes(subjects[name], "typ", race, i, j, [rec + m, rec - m, -rem - m, -rem + m],
                                  work_dir("race", name, tag, f"{i}{j}"))
            sides.append(out[0][0] and not out[1][0] and out[2][1] and not out[3][1])
            seen.append(f"({sc}, {sd}) ns: recovery {rec:.4f} removal {rem:.4f}")
    return sides, f"{race.key}: " + "; ".join(seen)


@pytest.mark.parametrize("name", RACING)
def test_recovery_and_removal_resimulated_from_scratch(subjects, name, record_property):
    """Just past the recovery value Y completes its move (within 10% push-out);
    just short of it, it does not; the same on either side of removal (Y moves
    less than 10% of VDD)."""
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    sides, seen = _race_check(subjects, text, name, "committed")
    record_property("detail", f"{seen}; sides {sides}")
    assert all(sides)


def _shorten_recovery(text, name, by):
    """Every recovery table of one cell, `by` ns shorter."""
    start = text.index(f"cell ({name})")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end

    def shorter(m):
        rows = re.sub(r"-?\d[\d.]*(?:e-?\d+)?", lambda v: liberty.fmt(float(v.group(0)) - by), m.group(2))
        return m.group(1) + rows + m.group(3)
    body = re.sub(r"(timing_type : recovery_\w+;\s*rise_constraint \(\w+\) \{[^}]*?values \( \\)"
                  r"([^)]*)(\);)", shorter, text[start:end])
    return text[:start] + body + text[end:]


def test_recovery_too_short_in_the_liberty_is_caught(subjects):
    name = RACING[0]
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    damaged = _shorten_recovery(text, name, 0.1)
    assert damaged != text
    sides, _ = _race_check(subjects, damaged, name, "damaged")
    assert not all(sides)


def test_bench_lands_within_10_percent_of_the_kit_on_sg13g2_inv_1(record_property):
    worst = calibrate.compare(work_dir("calibrate"), log=lambda *_: None)
    record_property("detail", "; ".join(f"{c} {t} {e:+.1f}%" for (c, t), (e, _) in sorted(worst.items())))
    assert set(worst) == {(c, t) for c in ("typ", "slow")
                          for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    assert all(abs(e) <= 10 for e, _ in worst.values())


def test_a_bench_with_linear_ramps_misses_the_kit(record_property):
    """The calibration can fail: plain ramps miss the kit's own inverter by more than 10%."""
    worst = calibrate.compare(work_dir("calibrate_linear"), corners=("typ",), log=lambda *_: None,
                              shape=B.linear_shape())
    record_property("detail", "; ".join(f"{c} {t} {e:+.1f}%" for (c, t), (e, _) in sorted(worst.items())))
    assert any(abs(e) > 10 for e, _ in worst.values())


def test_liberty_missing_an_arc_is_caught(views):
    text = open(os.path.join(views, liberty.file_name("typ"))).read()
    damaged = re.sub(r'timing \(\) \{\s*related_pin : "B";', 'timing () {\n        related_pin : "A";', text, 1)
    path = os.path.join(work_dir("sta", "damaged"), liberty.file_name("typ"))
    with open(path, "w") as f:
        f.write(damaged)
    arcs = V.sta_arcs(path, ["lm_c2_1"], work_dir("sta", "damaged"))
    assert arcs["lm_c2_1"] != expected_arcs(cells.get("lm_c2_1"))


def test_broken_liberty_is_refused_by_yosys(views):
    text = open(os.path.join(views, liberty.file_name("typ"))).read()
    path = os.path.join(work_dir("yosys", "damaged"), "broken.lib")
    with open(path, "w") as f:
        f.write(text.replace("statetable (", "statetable (( ", 1))
    ok, _ = V.yosys_reads(path, os.path.join(views, "link_muller_blackbox.v"))
    assert not ok


def test_lef_with_a_wrong_site_is_caught(views):
    text = open(os.path.join(views, "link_muller.lef")).read().replace("SITE CoreSite", "SITE NoSuchSite")
    path = os.path.join(work_dir("openroad", "damaged"), "link_muller.lef")
    with open(path, "w") as f:
        f.write(text)
    with pytest.raises(LinkMullerError, match="unknown site"):
        V.openroad_masters(path, work_dir("openroad", "damaged"))
