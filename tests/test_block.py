"""Every cell in a routed block: lm_block through ORFS, clean in the kit's DRC
and LVS, timed by OpenSTA at three corners, and passing its own test bench
after routing.  The router can reach every pin of every cell."""
import json
import os
import re
import shutil

import klayout.db as db
import pytest

import planted
from conftest import ROOT, case_dir, shared, sta_recipe, tcl_blocks, work_dir
from link_muller import cells
from link_muller.checks import access, lvs
from link_muller.checks.gates import (BLOCK_DRC, BLOCK_LVS, PIN_ACCESS, RESET_SLACK, ROUTE, UNCUT_LOOPS,
                                      UNREPORTED_RESETS)
from link_muller.errors import LinkMullerError
from link_muller.flows import block as B
from link_muller.flows import orfs as O
from link_muller.flows import rcx, spec, sta_checks
from link_muller.pcells import layer_index
from link_muller.technology import GRID, tech
from test_sta_checks import KINDS, PULSE, readme_recipes

LATCHES = B.LATCHES


@pytest.fixture(scope="session")
def blk(layout_views):
    """The block run once for all workers; its figures as JSON."""
    def make(d):
        shutil.rmtree(os.path.join(d, "work"), ignore_errors=True)
        out = B.run(os.path.join(d, "work"), layout_views, log=lambda *_: None)
        with open(os.path.join(d, "out.json"), "w") as f:
            json.dump(out, f)
    d = shared("block", make)
    with open(os.path.join(d, "out.json")) as f:
        out = json.load(f)
    out["work"] = os.path.join(d, "work")
    out["views"] = layout_views
    return out


def test_block_reaches_6_final_with_no_routing_violation(blk, record_property):
    record_property("detail", f"{blk['route_violations']} violations, area {blk['area'][0]:.0f} um2")
    assert os.path.exists(os.path.join(B.results(blk["work"]), "6_final.gds"))
    assert ROUTE.ok(blk["route_violations"])


def test_one_detailed_route_violation_is_caught(blk):
    """The block's own route log with its last violation count made 1."""
    text = open(os.path.join(B.logs(blk["work"]), "5_2_route.log")).read()
    last = list(re.finditer(r"Number of violations\s*=\s*(\d+)", text))[-1]
    one = text[:last.start(1)] + "1" + text[last.end(1):]
    assert ROUTE.ok(O.violations_in(text)) and not ROUTE.ok(O.violations_in(one))


def test_block_holds_every_cell_of_the_library(blk, record_property):
    ours = {k: v for k, v in blk["cells"].items() if k.startswith("lm_")}
    record_property("detail", ", ".join(f"{k} x{v}" for k, v in sorted(ours.items())))
    assert set(ours) == set(cells.names())
    assert any(k.startswith("sg13g2_") for k in blk["cells"])


def test_merged_gds_is_clean_in_the_kit_drc(blk, record_property):
    record_property("detail", f"{sum(blk['drc'].values())} errors")
    assert BLOCK_DRC.ok(sum(blk["drc"].values()))


def _metal1_free(ly, top, box):
    return db.Region(top.begin_shapes_rec_touching(layer_index(ly, "Metal1"), box)).is_empty()


def test_one_routed_drc_violation_is_caught_and_a_pair_at_the_rule_is_not(blk, record_property):
    """Two pairs of 1 um Metal1 squares put in an empty corner of the routed
    block's merged GDS: one exactly M1.b apart, one a grid step (5 nm)
    closer.  The kit's DRC finds exactly one violation, M1.b."""
    ly = db.Layout()
    ly.read(os.path.join(B.results(blk["work"]), "6_final.gds"))
    top = ly.cell(B.TOP)
    rule = tech().r("M1_b")
    shapes = top.shapes(layer_index(ly, "Metal1"))
    for y, gap in ((2.0, rule), (5.0, rule - GRID)):
        area = db.DBox(1.0, y, 3.0 + gap, y + 1.0)
        assert _metal1_free(ly, top, db.DBox(area).enlarged(1.0, 1.0).to_itype(ly.dbu)), "corner not empty"
        shapes.insert(db.DBox(1.0, y, 2.0, y + 1.0))
        shapes.insert(db.DBox(2.0 + gap, y, 3.0 + gap, y + 1.0))
    d = work_dir("block", "drc_one")
    bad = os.path.join(d, "lm_block.gds")
    ly.write(bad)
    res = B.check_drc(bad, d)
    record_property("detail", str(res))
    assert not BLOCK_DRC.ok(sum(res.values())) and res == {"M1.b": 1}


def test_merged_gds_matches_its_netlist_in_the_kit_lvs(blk, record_property):
    ok, problems = blk["lvs"]
    record_property("detail", "match" if ok else "; ".join(problems[:4]))
    assert BLOCK_LVS.ok(lvs.differences(ok, problems))


def test_a_pin_label_moved_in_one_cell_fails_the_block_lvs(blk, record_property):
    """lm_c2r_1's A label put on its B pin, inside the merged GDS."""
    gds = os.path.join(B.results(blk["work"]), "6_final.gds")
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell("lm_c2r_1")
    text_layer = layer_index(ly, "Metal1.text")
    texts = {s.text.string: s for s in cell.shapes(text_layer).each() if s.is_text()}
    b_at = texts["B"].text.trans
    texts["A"].text = db.Text("A", b_at)
    d = work_dir("block", "label_moved")
    bad = os.path.join(d, "lm_block.gds")
    ly.write(bad)
    ok, problems = B.check_lvs(bad, blk["cdl"], d)
    record_property("detail", "; ".join(problems[:3]))
    assert not BLOCK_LVS.ok(lvs.differences(ok, problems))


@pytest.mark.parametrize("corner", B.CORNERS)
def test_opensta_times_a_path_through_every_c_element(blk, corner, record_property):
    through = blk["sta"][corner]["through"]
    worst = max(v[1] for v in through.values())
    record_property("detail", f"{len(through)} C-elements, worst path through one {worst:.3f} ns")
    assert set(v[0] for v in through.values()) == set(cells.names())
    assert all(v[1] is not None for v in through.values())


def test_each_corner_reads_the_spef_of_the_rc_corner_the_spec_pairs_with_it(blk, record_property):
    """The SPEF each corner's OpenSTA script read is the one extracted with the
    kit's rules of its RC corner (flows/spec.toml), the three differ, and the
    heavier RC corner carries more capacitance.  Slow and fast exchanged, and
    the nom SPEF put where the min one should be (capacitance equal, not
    less), are caught."""
    reads = {c: spec.script_reads(open(os.path.join(blk["work"], "sta", f"sta_{c}.tcl")).read())["read_spef"][-1]
             for c in B.CORNERS}
    record_property("detail", ", ".join(f"{c} {os.path.basename(p)} {rcx.total_capacitance(p):.4f} pF"
                                        for c, p in reads.items()))
    assert rcx.pairing_problems(reads, B.TOP) == []
    assert rcx.pairing_problems(dict(reads, slow=reads["fast"], fast=reads["slow"]), B.TOP)
    same = os.path.join(work_dir("block", "rc_damaged"), os.path.basename(reads["fast"]))
    shutil.copy(reads["typ"], same)
    assert rcx.pairing_problems(dict(reads, fast=same), B.TOP)


@pytest.mark.parametrize("corner", B.CORNERS)
def test_every_loop_opensta_lists_is_a_handshake_ring_the_sdc_cuts(blk, corner, record_property):
    """No loop inside a C-element: each one OpenSTA's levelizer lists passes
    the enable input B of a pipeline latch, where the SDC disables B -> Y."""
    loops = blk["sta"][corner]["loops"]
    record_property("detail", f"{len(loops)} loops")
    assert UNCUT_LOOPS.ok(len(_uncut(blk, corner, loops))), _uncut(blk, corner, loops)


def _uncut(blk, corner, loops):
    return B.uncut_loops(loops, {inst: cell for inst, (cell, _, _) in blk["sta"][corner]["through"].items()})


def test_one_loop_that_passes_no_latch_enable_is_caught(blk):
    """The typical corner's loops and one of them with its latch enable pins taken out."""
    loops = blk["sta"]["typ"]["loops"]
    assert loops, "OpenSTA listed no loop to damage"
    bad = loops + [[p for p in loops[0] if not p.endswith("/B")]]
    assert UNCUT_LOOPS.ok(len(_uncut(blk, "typ", loops))) and not UNCUT_LOOPS.ok(len(_uncut(blk, "typ", bad)))


def test_routed_netlist_passes_the_block_test_bench_with_sdf(blk, record_property):
    ok, lines = blk["gls"]
    record_property("detail", " / ".join(lines))
    assert ok


def test_the_test_bench_fails_on_a_routed_netlist_with_swapped_asymmetric_inputs(blk):
    """fp2 (lm_c2p_1) with its A and P nets exchanged in the routed netlist."""
    net = open(os.path.join(B.results(blk["work"]), "6_final.v")).read()
    m = re.search(r"lm_c2p_1 fp2 \((.*?)\);", net, re.S)
    a = re.search(r"\.A\(([^)]*)\)", m.group(1)).group(1)
    p = re.search(r"\.P\(([^)]*)\)", m.group(1)).group(1)
    swapped = m.group(1).replace(f".A({a})", ".A(@@)").replace(f".P({p})", f".P({a})").replace(".A(@@)", f".A({p})")
    d = work_dir("block", "swapped")
    bad = os.path.join(d, "6_final_swapped.v")
    with open(bad, "w") as f:
        f.write(net.replace(m.group(1), swapped))
    ok, _ = B.simulate(bad, d, os.path.join(blk["work"], "gls", "lm_block_typ.sdf"), tag="swapped")
    assert not ok


def test_block_rtl_passes_its_test_bench_on_our_models():
    ok, lines = B.simulate(B.RTL, work_dir("block", "rtl"), tag="rtl")
    assert ok, lines


def _pins_and_sites(lef_text):
    pins, sites = {}, []
    for n in cells.names():
        c = cells.get(n)
        pins[n] = (c.inputs, c.outputs)
        w = float(re.search(rf"MACRO {n}\b.*?SIZE ([\d.]+) BY", lef_text, re.S).group(1))
        sites.append((n, round(w / tech().site_w)))
    return pins, sites


def test_the_router_reaches_every_pin_of_every_cell(layout_views, record_property):
    """OpenROAD's pin access on every cell in both row orientations at every
    offset against the Metal2 tracks."""
    lef = os.path.join(layout_views, "link_muller.lef")
    pins, sites = _pins_and_sites(open(lef).read())
    missing = access.run(lef, pins, sites, work_dir("access", "ours"))
    record_property("detail", f"{len(sites)} cells x {len(access.placements(sites[:1]))} placements; "
                              f"unreachable: {sorted(missing)}")
    assert PIN_ACCESS.ok(len(missing))


def test_a_cell_drawn_without_via_pads_is_caught():
    """lm_c2_1 as the generator drew it before input pins got via pads
    (tests/faults/no_pin_pads.patch on a scratch copy draws its LEF): its
    pin A, a bare wire between busy tracks, has no access point."""
    cell = cells.get("lm_c2_1")
    d = work_dir("access", "no_pads")
    copy = planted.plant("no_pin_pads", os.path.join(d, "copy"))
    sites = planted.run(copy, "import json\nfrom link_muller import cells, layout\nfrom link_muller.views import lef\n"
                        "cell = cells.get('lm_c2_1')\nly, top = layout.build(cell)\n"
                        "open('link_muller.lef', 'w').write(lef.library([lef.macro(cell, ly, top)]))\n"
                        "print(json.dumps(top.frame.sites))", d)
    missing = access.run(os.path.join(d, "link_muller.lef"), {"lm_c2_1": (cell.inputs, cell.outputs)},
                         [("lm_c2_1", sites)], d)
    assert not PIN_ACCESS.ok(len(missing)) and ("lm_c2_1", "A") in missing


def _c2_places():
    cell = cells.get("lm_c2_1")
    pins, sites = {"lm_c2_1": (cell.inputs, cell.outputs)}, [("lm_c2_1", 8)]
    return pins, sites, access.placements(sites)


@pytest.fixture(scope="module")
def c2_access():
    """Pin access on lm_c2_1 from the committed LEF: (missing, log text, log path)."""
    pins, sites, _ = _c2_places()
    d = work_dir("access", "c2")
    missing = access.run(os.path.join(ROOT, "library", "link_muller.lef"), pins, sites, d)
    path = os.path.join(d, "access.log")
    return missing, open(path).read(), path


def test_pin_access_on_one_cell_reads_its_statistics(c2_access):
    missing, text, path = c2_access
    pins, _, places = _c2_places()
    assert PIN_ACCESS.ok(len(missing)) and access.read(text, places, pins, path) == set()


def test_an_openroad_whose_pin_access_raises_is_an_error(monkeypatch):
    """The issues' input: pin_access replaced by a procedure that raises (a
    wrapper of the real openroad, tests/cases/openroad_pin_access_raises.sh)."""
    pins, sites, _ = _c2_places()
    d = work_dir("access", "raises")
    fake = os.path.join(d, "bin")
    os.makedirs(fake, exist_ok=True)
    shutil.copy(os.path.join(ROOT, "tests", "cases", "openroad_pin_access_raises.sh"), os.path.join(fake, "openroad"))
    os.chmod(os.path.join(fake, "openroad"), 0o755)
    monkeypatch.setenv("LM_REAL_OPENROAD", shutil.which("openroad"))
    monkeypatch.setenv("PATH", fake + os.pathsep + os.environ["PATH"])
    with pytest.raises(LinkMullerError, match="simulated failure of pin_access"):
        access.run(os.path.join(ROOT, "library", "link_muller.lef"), pins, sites, d)
    assert "simulated failure of pin_access" in open(os.path.join(d, "access.log")).read()


def test_openroad_missing_is_an_error(monkeypatch):
    pins, sites, _ = _c2_places()
    monkeypatch.setenv("PATH", work_dir("access", "empty_path"))
    with pytest.raises(LinkMullerError, match="not found"):
        access.run(os.path.join(ROOT, "library", "link_muller.lef"), pins, sites, work_dir("access", "missing"))


ACCESS_GARBLES = {
    "no end line": lambda t: re.sub(r"^PIN_ACCESS_DONE.*\n", "", t, flags=re.M),
    "end line twice": lambda t: re.sub(r"^(PIN_ACCESS_DONE.*\n)", r"\1\1", t, flags=re.M),
    "another error raised": lambda t: t.replace("PIN_ACCESS_DONE 0 <>", "PIN_ACCESS_DONE 1 <simulated failure>"),
    "DRT-0073 raised, no pin named": lambda t: t.replace("PIN_ACCESS_DONE 0 <>", "PIN_ACCESS_DONE 1 <DRT-0073>"),
    "a pin named, nothing raised": lambda t: t.replace(
        "PIN_ACCESS_DONE", "[ERROR DRT-0073] No access point for lm_c2_1_0_0/A (lm_c2_1).\nPIN_ACCESS_DONE"),
    "another tool error": lambda t: t.replace("PIN_ACCESS_DONE", "[ERROR GRT-0001] nokit.\nPIN_ACCESS_DONE"),
    "no pin count": lambda t: re.sub(r"^#stdCellPinCnt.*\n", "", t, flags=re.M),
    "one pin fewer": lambda t: re.sub(r"^(#stdCellPinCnt\s*=\s*)(\d+)", lambda m: m.group(1) + str(int(m.group(2)) - 1),
                                      t, flags=re.M),
    "one instance fewer": lambda t: re.sub(r"^(#scanned instances\s*=\s*)(\d+)",
                                           lambda m: m.group(1) + str(int(m.group(2)) - 1), t, flags=re.M),
    "a pin without access counted": lambda t: re.sub(r"^(#stdCellPinNoAp\s*=\s*)0", r"\g<1>1", t, flags=re.M),
    "no completion": lambda t: t.replace("Complete pin access.", "Pin access."),
}


@pytest.mark.parametrize("garble", ACCESS_GARBLES)
def test_a_pin_access_log_garbled_is_an_error(c2_access, garble):
    _, text, path = c2_access
    pins, _, places = _c2_places()
    bad = ACCESS_GARBLES[garble](text)
    assert bad != text
    with pytest.raises(LinkMullerError):
        access.read(bad, places, pins, path)


RESET_PINS = ("RESET_B", "SET_B")


def _reset_pins(blk):
    return {f"{inst}/{'RESET_B' if cell.startswith('lm_c2r_') else 'SET_B'}"
            for inst, (cell, _, _) in blk["sta"]["typ"]["through"].items() if cell.startswith(LATCHES)}


def test_opensta_checks_recovery_and_removal_of_every_reset_in_the_block(blk, record_property):
    """With flows/block/reset_checks.sdc after the block's SDC (the README's
    recipe), OpenSTA reports a recovery and a removal check at every RESET_B
    and SET_B of the routed block, all met."""
    got, _ = B.reset_checks(blk["work"], work_dir("block", "reset"))
    want = _reset_pins(blk)
    record_property("detail", f"{len(got)} pins; worst recovery slack {min(v[0] for v in got.values()):.4f} "
                              f"ns, removal {min(v[1] for v in got.values()):.4f} ns")
    assert set(got) == want
    assert all(v[0] is not None and v[1] is not None and RESET_SLACK.ok(v[0]) and RESET_SLACK.ok(v[1])
               for v in got.values())


@pytest.fixture(scope="module")
def readme_on_block(blk):
    """The README's two recipes as it prints them, on the routed block read
    as the suite reads it (typ, the nom SPEF, the block's SDC): OpenSTA's
    {pin: {check: slack}} of each."""
    reset, pulse = readme_recipes()
    load = B.load_script(blk["work"], "typ")
    return (sta_checks.read_paths(sta_recipe(load, reset, "block_reset"), "block_reset"),
            sta_checks.read_pulses(sta_recipe(load, pulse, "block_pulse"), "block_pulse"))


def test_the_readmes_reset_recipes_as_printed_report_every_reset_and_set_pin_of_the_block(blk, readme_on_block,
                                                                                           record_property):
    """A recovery, a removal and a min_pulse_width check at each RESET_B and
    SET_B, all met."""
    paths, pulses = readme_on_block
    want = _reset_pins(blk)
    record_property("detail", f"{len(want)} reset and set pins; {len(paths)} with recovery or removal, "
                              f"{len(pulses)} with a pulse width")
    assert set(paths) == set(pulses) == want
    missing = sta_checks.unreported(paths, want, KINDS) + sta_checks.unreported(pulses, want, PULSE)
    assert UNREPORTED_RESETS.ok(len(missing)), missing
    assert all(RESET_SLACK.ok(s) for found in (paths, pulses) for v in found.values() for s in v.values())


RECIPE_CASE = "c-reset-recipe"


def test_the_case_of_a_reset_recipe_that_reported_one_pin_of_the_block(blk, readme_on_block, record_property):
    """c-reset-recipe: the README's reset recipe as printed reports a
    recovery and a removal check at each of the block's RESET_B pins (as
    many as the case counts); the recipe as the case gives it (the README's
    when the issue was filed) reports one of each, and the same verdict
    names the other pins."""
    readme = os.path.join(case_dir(RECIPE_CASE), "README.md")
    count = re.search(r"block's\s+(\d+)\s+`RESET_B`\s+pins", open(readme).read())
    filed = tcl_blocks(readme)
    assert count and len(filed) == 1, f"{readme}: no count of RESET_B pins, or not one recipe"
    reset_b = {p for p in _reset_pins(blk) if p.endswith("/RESET_B")}
    ours = sta_checks.unreported(readme_on_block[0], reset_b, KINDS)
    theirs = sta_checks.read_paths(sta_recipe(B.load_script(blk["work"], "typ"), filed[0], "case_as_filed"),
                                   "case_as_filed")
    missed = sta_checks.unreported(theirs, reset_b, KINDS)
    record_property("detail", f"{len(reset_b)} RESET_B pins; the README's recipe leaves out {len(ours)} checks, "
                              f"the filed one {len(missed)}")
    assert len(reset_b) == int(count.group(1))
    assert UNREPORTED_RESETS.ok(len(ours)), ours
    assert len(missed) == 2 * len(reset_b) - 2 and not UNREPORTED_RESETS.ok(len(missed))


@pytest.mark.parametrize("check", ("recovery", "removal"))
def test_a_reset_released_just_past_its_slack_is_caught(blk, check, record_property):
    """The reset released later (recovery) or earlier (removal) than at
    RST_DLY 0 by the worst pin's slack and one RESET_SLACK step more: that
    pin violates; by one step less, every pin is met."""
    k = 0 if check == "recovery" else 1
    base, _ = B.reset_checks(blk["work"], work_dir("block", f"{check}_base"))
    worst = min(v[k] for v in base.values())
    sign = 1 if check == "recovery" else -1
    got = {}
    for where, by in (("inside", worst - RESET_SLACK.step), ("past", worst + RESET_SLACK.step)):
        res, _ = B.reset_checks(blk["work"], work_dir("block", f"{check}_{where}"), rst_dly=sign * by,
                                tag=f"{check}_{where}")
        got[where] = min(v[k] for v in res.values())
    record_property("detail", f"worst {check} slack {worst:.4f} ns; moved by it -/+ one step: {got}")
    assert RESET_SLACK.ok(got["inside"]) and not RESET_SLACK.ok(got["past"])


def test_opensta_checks_the_reset_pulse_width_of_every_reset_in_the_block(blk, record_property):
    """With flows/block/reset_pulse.sdc: a 10 ns low pulse on rst_n meets
    every RESET_B/SET_B min_pulse_width; a pulse shorter by the worst slack
    and one RESET_SLACK step more violates one, one step less meets all."""
    long_, _ = B.reset_pulse_checks(blk["work"], work_dir("block", "pulse"), low=10.0)
    worst = min(long_.values())
    inside, _ = B.reset_pulse_checks(blk["work"], work_dir("block", "pulse_inside"),
                                     low=10.0 - worst + RESET_SLACK.step, tag="inside")
    past, _ = B.reset_pulse_checks(blk["work"], work_dir("block", "pulse_past"),
                                   low=10.0 - worst - RESET_SLACK.step, tag="past")
    record_property("detail", f"{len(long_)} pins; slack at 10 ns {worst:.4f}, just inside "
                              f"{min(inside.values()):.4f}, just past {min(past.values()):.4f}")
    assert set(long_) == _reset_pins(blk) and all(RESET_SLACK.ok(v) for v in long_.values())
    assert all(RESET_SLACK.ok(v) for v in inside.values()) and not RESET_SLACK.ok(min(past.values()))
