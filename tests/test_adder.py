"""The proof (issue 6): the dual-rail early-output adders of the reference
paper in Icarus on our models, and lm_adder8 placed and routed twice from the
same RTL, with our C-elements and with the kit alone; both routed netlists
pass the 1000-word test bench with SDF, and the report is regenerated."""
import json
import os
import re
import shutil

import pytest

from conftest import shared, work_dir
from link_muller.checks.gates import ADDER_LOOPS, GLS_MARGIN, KIT_LOOP_CUTS, ROUTE
from link_muller.flows import adder as A


def test_sbfa_dbfa_and_adder8_pass_on_our_models():
    r = A.simulate(work_dir("adder", "rtl_ours"), A.rtl_design("ours"), "rtl")
    assert any(ln.startswith("UNITS SBFA 8 and DBFA 32") for ln in r["lines"]), r["lines"]
    assert r["passed"], r["first_fail"]
    assert r["words"] == A.WORDS


def test_adder8_passes_with_the_kit_only_c_element_loop():
    r = A.simulate(work_dir("adder", "rtl_kit"), A.rtl_design("kit"), "rtl")
    assert r["passed"], r["first_fail"]


def test_adder32_passes_on_our_models():
    r = A.simulate(work_dir("adder", "rtl_ours32"), A.rtl_design("ours"), "rtl32", bits=32, words=200)
    assert r["passed"], r["first_fail"]


MUTANTS = [(w, i, g) for w in A.SUM_USERS for i in A.C_INSTANCES for g in ("and", "or")]


@pytest.mark.parametrize("where,inst,gate", MUTANTS, ids=[f"{w}.{i}-{g}" for w, i, g in MUTANTS])
def test_c_element_replaced_by_a_gate_fails_the_test_bench(where, inst, gate, record_property):
    d = work_dir("adder", "mutants", f"{where}.{inst}.{gate}")
    rtl = A.mutant(d, where, inst, gate)
    full = A.simulate(d, [rtl, A.OUR_MODELS], "full")
    words = A.simulate(d, [rtl, A.OUR_MODELS], "words", gls=True)   # the part run on routed netlists
    record_property("detail", f"{full['first_fail']} | words alone: {words['first_fail']}")
    assert not full["passed"] and full["first_fail"]
    assert not words["passed"] and words["first_fail"]


@pytest.fixture(scope="session")
def add(layout_views):
    """Both variants of lm_adder8 run once for all workers; figures as JSON."""
    def make(d):
        shutil.rmtree(os.path.join(d, "work"), ignore_errors=True)
        out = A.run(os.path.join(d, "work"), layout_views, 8, log=lambda *_: None)
        A.report(out, os.path.join(d, "adder.md"))
        with open(os.path.join(d, "out.json"), "w") as f:
            json.dump(out, f)
    d = shared("adder8", make)
    with open(os.path.join(d, "out.json")) as f:
        out = json.load(f)
    out["dir"] = d
    return out


@pytest.mark.parametrize("variant", A.VARIANTS)
def test_adder8_routes_with_no_violation(add, variant, record_property):
    v = add[variant]
    record_property("detail", f"{v['route_violations']} violations, {v['area'][0]:.0f} um2, "
                              f"{sum(v['cells'].values())} cells")
    assert ROUTE.ok(v["route_violations"])


def test_ours_holds_our_c_elements_and_the_kit_only_none(add):
    assert add["ours"]["cells"].get("lm_c2_1") == 32          # 2 SBFAs x 4 + 3 DBFAs x 8
    assert not any(c.startswith("lm_") for c in add["kit"]["cells"])


@pytest.mark.parametrize("variant", A.VARIANTS)
def test_routed_adder8_passes_the_test_bench_with_sdf(add, variant, record_property):
    g = add[variant]["gls"]
    record_property("detail", f"forward worst {g.get('fwd_worst')} ns, spacer worst {g.get('sp_worst')} ns")
    assert g["passed"], g["first_fail"] or g["lines"]
    assert g["words"] == A.WORDS and GLS_MARGIN.ok(g["fwd_worst"])


def test_routed_netlist_with_a_c_element_made_an_and_fails_with_sdf(add):
    w = A.work_of(os.path.join(add["dir"], "work"), "ours")
    gdir = os.path.join(w, "gls")
    net = open(os.path.join(gdir, "lm_adder8_gls.v")).read()
    m = re.search(r"lm_c2_1 (\w+) \(\.Y\(([^)]*)\),\s*\.A\(([^)]*)\),\s*\.B\(([^)]*)\)\);", net)
    assert m, "no lm_c2_1 instance in the routed netlist"
    bad = net.replace(m.group(0), f"sg13g2_and2_1 {m.group(1)} (.X({m.group(2)}), .A({m.group(3)}), .B({m.group(4)}));")
    d = work_dir("adder", "damaged_gls")
    path = os.path.join(d, "lm_adder8_and.v")
    with open(path, "w") as f:
        f.write(bad)
    r = A.simulate(d, [path, A.OUR_MODELS], "gls", sdf=os.path.join(gdir, "lm_adder8_typ.sdf"), gls=True)
    assert not r["passed"]


def test_opensta_times_ours_without_loops_through_a_c_element(add, record_property):
    s = add["ours"]["sta"]
    record_property("detail", f"{s['start']} -> {s['end']} {s['worst_ns']:.3f} ns")
    assert ADDER_LOOPS.ok(s["loops"]) and s["disabled"] == []
    assert "lm_c2_1" in s["path_cells"]


def test_opensta_breaks_the_kit_only_loops_itself(add, record_property):
    s = add["kit"]["sta"]
    record_property("detail", f"{s['loops']} loops, {len(s['disabled'])} arcs disabled, {s['worst_ns']:.3f} ns")
    assert KIT_LOOP_CUTS.ok(s["loops"]) and KIT_LOOP_CUTS.ok(len(s["disabled"]))   # one per gate-built C-element


def test_report_is_regenerated_with_both_rows(add):
    text = open(os.path.join(add["dir"], "adder.md")).read()
    f = {v: A.figures(add[v]) for v in A.VARIANTS}
    for v in A.VARIANTS:
        assert f[v]["energy_pj"] > 0 and f[v]["area"] > 0
    row = re.search(r"^\| design area \(um2\) \| (\d+) \| (\d+) \| ([\d.]+) \|", text, re.M)
    assert row and int(row.group(1)) == round(f["ours"]["area"]) and int(row.group(2)) == round(f["kit"]["area"])
