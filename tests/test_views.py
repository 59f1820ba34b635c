"""Every view of every cell: LEF, Verilog and Liberty, generated from the cell's
one description and layout, read by the tools, and true to the extracted silicon."""
import os
import random
import re

import pytest

from conftest import ROOT, work_dir
from link_muller import cells, corners, library, report, unmet
from link_muller.characterisation import bench as B
from link_muller.characterisation import calibrate, libread, run
from link_muller.characterisation import race as R
from link_muller.checks import sim_model, views as V
from link_muller.errors import LinkMullerError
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


def test_lef_pin_moved_off_its_shape_is_caught(lib, layout_views):
    cell, ly, top = lib["lm_c2_1"]
    text = open(os.path.join(layout_views, "link_muller.lef")).read()
    pin_a = re.search(r"PIN A\b.*?RECT ([-\d.]+) ", text, re.S)
    x = float(pin_a.group(1))
    damaged = text[:pin_a.start(1)] + f"{x + 0.1:g}" + text[pin_a.end(1):]
    problems = V.lef_vs_layout(damaged, ly, top, cell)
    assert any(p.startswith("lm_c2_1.A:") for p in problems)


def test_openroad_reads_the_lef(layout_views):
    masters = V.openroad_masters(os.path.join(layout_views, "link_muller.lef"), work_dir("openroad"))
    assert set(masters) == set(cells.names())
    for name, (w, h, terms, site) in masters.items():
        assert h == pytest.approx(3.78) and terms == len(cells.get(name).pins) and site == "CoreSite"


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
    assert len(seq) - 1 >= 200
    assert all(sum(a[p] != b[p] for p in cell.inputs) == 1 for a, b in zip(seq, seq[1:]))
    covered = sim_model.coverage(cell, seq)
    assert sim_model.truth_table(cell) <= covered
    assert set(sim_model.hold_cases(cell)) <= covered


def _compare(subjects, name, corner, model, tag):
    cell = cells.get(name)
    seq = sim_model.read_sequence(cell, os.path.join(ROOT, "tests", "cases", f"{name}.vec"))
    spice = sim_model.spice_run(subjects[name], corner, seq, work_dir("simvsmodel", name, corner))
    verilog = sim_model.icarus_run(cell, model, seq, work_dir("simvsmodel", name, tag))
    return sim_model.compare(cell, seq, spice, verilog)


@pytest.mark.parametrize("name", cells.names())
def test_extracted_cell_behaves_as_its_verilog_model_at_every_corner(subjects, name, record_property):
    """Every kit MOS corner (tt ss ff sf fs) at 1.20 V 25 C and at the
    voltage/temperature extremes (corners.CHECK): zero mismatches."""
    bad = {c: _compare(subjects, name, c, MODEL, "model") for c in corners.CHECK}
    failing = {c: b for c, b in bad.items() if b}
    record_property("detail", f"{len(corners.CHECK)} corners, " + (
        "; ".join(f"{c}: {len(b)} mismatches ({b[0]})" for c, b in failing.items()) if failing else "0 mismatches"))
    assert failing == {}


def test_model_without_its_hold_state_is_caught(subjects):
    text = open(MODEL).read()
    damaged = re.sub(r"(\t\t\? [^:\n]+: [01x] : )-;", r"\g<1>0;", text)   # holding rows now reset Y
    assert damaged != text
    path = os.path.join(work_dir("simvsmodel", "nohold"), "link_muller_nohold.v")
    with open(path, "w") as f:
        f.write(damaged)
    bad = _compare(subjects, "lm_c2_1", "typ", path, "nohold")
    assert bad


def _picked(name):
    """One arc and one table point off the first index, picked per cell by a seeded draw."""
    rng = random.Random(name)
    arc = rng.choice(B.arcs(cells.get(name)))
    slews, loads = B.kit_indices(run.drive_of(name))
    return arc, rng.randrange(1, len(slews)), rng.randrange(1, len(loads))


def _resim_error(subjects, lib_text, name, tag):
    arc, i, j = _picked(name)
    slews, loads = B.kit_indices(run.drive_of(name))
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
    c_slews, d_slews = R.constraint_indices()
    sides, seen = [], []
    for i, sc in enumerate(c_slews):
        for j, sd in enumerate(d_slews):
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


OFF_GRID = "recovery/removal between table points"      # its row in unmet.toml, while not met
RACES = [(n, r) for n in RACING for r in R.races(cells.get(n), liberty.CONTROL_ARCS)]


def _off_grid(subjects, name, race, text, ends_only=False):
    tag = "ends" if ends_only else "full"
    return V.off_grid(subjects[name], cells.get(name), race, text,
                      work_dir("race_off_grid", name, race.key, tag), ends_only)


@pytest.mark.parametrize("name,race", RACES, ids=[f"{n}-{r.key}" for n, r in RACES])
def test_recovery_and_removal_between_table_points_within_10_percent_or_5_ps(subjects, name, race,
                                                                              record_property):
    """Every race's tables: a point between their points (seeded pick),
    searched afresh, lands within 10% or 5 ps (the larger) of what a tool
    interpolates; the report holds the same figures, and while one misses
    the unmet list holds the row (its value, the report's worst, is checked
    in test_unmet)."""
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    got, (sc, sd) = _off_grid(subjects, name, race, text)
    record_property("detail", f"{race.key} at ({sc:.4f}, {sd:.4f}) ns: " + "; ".join(
        f"{k} Liberty {lib:.4f} simulated {sim:.4f} ns ({e:+.1f}%, {V.band_share(lib, sim):.2f} of the band)"
        for k, (lib, sim, e, _) in got.items()))
    reported = report.off_grid_rows(open(os.path.join(ROOT, "reports", "characterisation.md")).read())
    assert reported[(name, race.key)] == report.off_grid_figures(got), "reports/ stale: `make report`"
    worst = max(V.band_share(lib, sim) for lib, sim, _, _ in got.values())
    assert worst <= 1 or unmet.row_for(OFF_GRID) is not None


def test_constraint_tables_reduced_to_their_corners_miss_between_them(subjects):
    """Tables of only the axis ends (as the library had: 2x2, linear in between)
    miss the same off-grid points by more than the band in at least one race."""
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    worst = max(V.band_share(lib, sim) for n, r in RACES
                for lib, sim, _, _ in _off_grid(subjects, n, r, text, ends_only=True)[0].values())
    assert worst > 1


PULSED = [n for n in cells.names() if R.pulses(cells.get(n), liberty.CONTROL_ARCS)]


def _mpw_check(subjects, lib_text, name, tag):
    """At each control slew, a low pulse just over the Liberty's min_pulse_width
    leaves Y at the forced value in every pulse case, one just under it fails
    in at least one."""
    cell = cells.get(name)
    pulses = R.pulses(cell, liberty.CONTROL_ARCS)
    sl = R.constraint_indices()[0]
    ok, seen = [], []
    for control in sorted({p.control for p in pulses}):
        widths = V.liberty_mpw(lib_text, name, control)
        for i, sc in enumerate(sl):
            m = R.tolerance(sc, 0) * 2
            outs = [V.pulse_outcomes(subjects[name], "typ", p, i, [widths[i] + m, widths[i] - m],
                                     work_dir("mpw", name, tag, f"{p.key}{i}")) for p in pulses if p.control == control]
            ok.append(all(o[0] for o in outs) and not all(o[1] for o in outs))
            seen.append(f"{control} at {sc} ns: {widths[i]:.4f} ns")
    return ok, "; ".join(seen)


@pytest.mark.parametrize("name", PULSED)
def test_min_pulse_width_resimulated_from_scratch(subjects, name, record_property):
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    ok, seen = _mpw_check(subjects, text, name, "committed")
    record_property("detail", f"{seen}; {ok}")
    assert all(ok)


def test_min_pulse_width_too_short_in_the_liberty_is_caught(subjects):
    name = PULSED[0]
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    start = text.index(f"cell ({name})")
    m = re.search(r"timing_type : min_pulse_width;.*?values \(\"([^\"]*)\"\);", text[start:], re.S)
    vals = [float(v) for v in m.group(1).split(",")]
    shorter = ", ".join(liberty.fmt(v * 0.7) for v in vals)
    damaged = text[:start + m.start(1)] + shorter + text[start + m.end(1):]
    ok, _ = _mpw_check(subjects, damaged, name, "damaged")
    assert not all(ok)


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
            and abs(v[2]) > 15]
    record_property("detail", _rows(power_calibration, "energy_mean_error"))
    assert over


def test_capacitance_as_a_slow_driver_sees_it_misses_the_kit(record_property):
    """Capacitance seen through 20x the kit inverters' resistance (nearly the
    pin's whole charge, Miller included, as the bench used to integrate it)
    is more than 10% off the kit."""
    rows = calibrate.compare_power(work_dir("calibrate_power_slow_driver"), corners=("typ",), log=lambda *_: None,
                                   netlists=("extracted",), cap_scale=20.0, what=("caps",))
    record_property("detail", _rows(rows, "rise_capacitance"))
    assert any(k[3].endswith("capacitance") for k, _ in calibrate.failures(rows))


def test_a_bench_with_linear_ramps_misses_the_kit(record_property):
    """The calibration can fail: plain ramps miss the kit's own inverter by more than 10%."""
    worst = calibrate.compare(work_dir("calibrate_linear"), corners=("typ",), log=lambda *_: None,
                              shape=B.linear_shape())
    record_property("detail", "; ".join(f"{c} {t} {e:+.1f}%" for (c, t), (e, _) in sorted(worst.items())))
    assert any(abs(e) > 10 for e, _ in worst.values())


def test_liberty_missing_an_arc_is_caught():
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    damaged = re.sub(r'timing \(\) \{\s*related_pin : "B";', 'timing () {\n        related_pin : "A";', text, 1)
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
                abs(float(libread.attr(pins["Y"], "max_capacitance")) - B.kit_max_capacitance(k)) > 1e-9:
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
    assert _capacitance_problems(text) == []


def test_a_capacitance_outside_its_range_is_caught():
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    m = re.search(r"cell \(lm_c2_1\) \{.*?rise_capacitance_range \(([^,]+),", text, re.S)
    damaged = text[:m.start(1)] + liberty.fmt(float(m.group(1)) * 2) + text[m.end(1):]
    assert _capacitance_problems(damaged) == ["lm_c2_1.A rise"]


def test_a_drive_2_with_drive_1s_max_capacitance_is_caught():
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    m = re.search(r"cell \(lm_c2_2\) \{.*?max_capacitance : ([\d.]+);", text, re.S)
    damaged = text[:m.start(1)] + f"{B.kit_max_capacitance(1):g}" + text[m.end(1):]
    assert _drive_problems(damaged) == ["lm_c2_2"]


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
                if not d2 < d1:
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


def test_a_drive_2_slower_than_its_drive_1_is_caught():
    """The typical Liberty with lm_c2r_1 and lm_c2r_2 exchanged."""
    text = open(os.path.join(COMMITTED, liberty.file_name("typ"))).read()
    damaged = text.replace("cell (lm_c2r_1)", "cell (TMP)").replace("cell (lm_c2r_2)", "cell (lm_c2r_1)") \
        .replace("cell (TMP)", "cell (lm_c2r_2)")
    assert _drive_2_slower(damaged, "lm_c2r")[0]