"""flows/spec.toml is the one statement of what our flows and views constrain
with (docs/spec.md): every SDC and recipe under flows/, every config.mk, the
OpenSTA and OpenROAD scripts of link_muller/flows/ at each corner and every
committed Liberty say what it says, and a copy of each with one value
changed by its smallest step is caught.  The limits it states are the kit's,
and its RC corners are the kit's rules files, read where they lie."""
import copy
import glob
import os
import re

import pytest

import planted
from conftest import ROOT, work_dir
from link_muller import cells, library
from link_muller.characterisation.run import drive_of
from link_muller.checks.gates import SPEC_DIFFS
from link_muller.flows import adder as A
from link_muller.flows import block as B
from link_muller.flows import orfs as O
from link_muller.flows import rcx
from link_muller.flows import spec as S
from link_muller.technology import kit_file, pdk_root
from link_muller.views import liberty

SPEC = S.load()
FAKE = "/nowhere/work"          # scripts are recorded, never run: any folder will do


def _damaged(path, old, new, tag):
    """A copy of path with old (found exactly once) replaced by new."""
    text = open(path).read()
    assert text.count(old) == 1, f"{old!r} in {path}"
    out = os.path.join(work_dir("spec", tag), os.path.basename(path))
    with open(out, "w") as f:
        f.write(text.replace(old, new))
    return out


def _caught(problems, what):
    return problems and any(what in p for p in problems)


# ------------------------------------------------------------------- SDC
def test_the_spec_holds_every_sdc_and_recipe_under_flows():
    files = {os.path.relpath(p, ROOT) for p in glob.glob(os.path.join(ROOT, "flows", "*", "*"))
             if p.endswith((".sdc", ".tcl"))}
    assert files == {s["file"] for s in SPEC["sdc"].values()}


@pytest.mark.parametrize("name", sorted(SPEC["sdc"]))
def test_each_sdc_constrains_what_the_spec_says(name):
    assert SPEC_DIFFS.ok(len(S.sdc_problems(name)))


SDC_DAMAGES = [   # (file, old, new, what the difference is named by): one step, 1 ps or one pin
    ("block", "-period 10", "-period 10.001", "block clocks"),
    ("block", "set_input_delay 0 ", "set_input_delay 0.001 ", "block input_delays"),
    ("block", "set_disable_timing -from B -to Y [get_lib_cells */lm_c2s_*]",
     "set_disable_timing -from A -to Y [get_lib_cells */lm_c2s_*]", "block disabled"),
    ("block", "current_design lm_block", "current_design lm_block\nset_timing_derate -late 1.001",
     "block derates"),
    ("adder", "set_output_delay 0 ", "set_output_delay 0.001 ", "adder output_delays"),
    ("adder", "-period 10", "-period 10 -waveform {0 5.001}", "adder clocks"),
    ("reset_checks", "{set T_SEP 5.0}", "{set T_SEP 5.001}", "reset_checks clocks"),
    ("reset_checks", "{set RST_DLY 0.0}", "{set RST_DLY 0.001}", "reset_checks input_delays"),
    ("reset_checks", "set_propagated_clock", "set_propagated_clock -quiet", "reset_checks other"),
    ("reset_pulse", "{set RESET_LOW 10.0}", "{set RESET_LOW 10.001}", "reset_pulse clocks"),
    ("reset_pulse", "-from SET_B -to Y", "-from A -to Y", "reset_pulse disabled"),
    ("power_recipe", "namespace eval celem {", "set_load 0.001 [all_outputs]\nnamespace eval celem {",
     "power_recipe other"),
]


@pytest.mark.parametrize("name,old,new,what", SDC_DAMAGES, ids=[f"{d[0]}-{d[3].split()[-1]}" for d in SDC_DAMAGES])
def test_an_sdc_with_one_value_changed_is_caught(name, old, new, what, record_property):
    bad = _damaged(os.path.join(ROOT, SPEC["sdc"][name]["file"]), old, new, f"sdc_{name}_{what.split()[-1]}")
    problems = S.sdc_problems(name, path=bad)
    record_property("detail", "; ".join(problems)[:200])
    assert _caught(problems, what), problems


def test_a_changed_default_is_caught_as_a_default():
    """reset_pulse.sdc's RESET_LOW given a different default: the clock it
    makes and the default both differ."""
    bad = _damaged(os.path.join(ROOT, SPEC["sdc"]["reset_pulse"]["file"]), "{set RESET_LOW 10.0}",
                   "{set RESET_LOW 10.001}", "sdc_default")
    assert _caught(S.sdc_problems("reset_pulse", path=bad), "reset_pulse default RESET_LOW")


# ------------------------------------------------------------- config.mk
def test_the_spec_holds_every_flow_config_mk():
    files = {os.path.relpath(p, ROOT) for p in glob.glob(os.path.join(ROOT, "flows", "*", "config.mk"))}
    assert files == {f["config"] for f in SPEC["flow"].values()}


@pytest.mark.parametrize("flow", sorted(SPEC["flow"]))
def test_each_config_mk_sets_what_the_spec_says(flow):
    assert SPEC_DIFFS.ok(len(S.config_problems(flow)))


CONFIG_DAMAGES = [
    ("block", "PLACE_DENSITY = 0.35", "PLACE_DENSITY = 0.351", "PLACE_DENSITY"),
    ("block", "export OR_SEED = 1", "export OR_SEED = 1\nexport SETUP_SLACK_MARGIN = 0.001", "SETUP_SLACK_MARGIN"),
    ("adder", "export CORE_AREA = 25 25 225 225", "export CORE_AREA = 25 25 225 225.005", "CORE_AREA"),
    ("adder", "export ADDITIONAL_SLOW_LIBS = $(LM_ROOT)/library/link_muller_slow_1p08V_125C.lib",
     "export ADDITIONAL_SLOW_LIBS = $(LM_ROOT)/library/link_muller_slow_1p35V_125C.lib", "ADDITIONAL_SLOW_LIBS"),
]


@pytest.mark.parametrize("flow,old,new,what", CONFIG_DAMAGES, ids=[f"{d[0]}-{d[3]}" for d in CONFIG_DAMAGES])
def test_a_config_mk_with_one_value_changed_is_caught(flow, old, new, what, record_property):
    bad = _damaged(os.path.join(ROOT, SPEC["flow"][flow]["config"]), old, new, f"config_{flow}_{what}")
    problems = S.config_problems(flow, path=bad)
    record_property("detail", "; ".join(problems)[:200])
    assert _caught(problems, what), problems


# ----------------------------------------------------------- STA scripts
def _ours(corner):
    return os.path.join(ROOT, "library", f"link_muller_{SPEC['corner'][corner]['liberty']}.lib")


def _kits(corner):
    return kit_file("libs.ref", "sg13g2_stdcell", "lib", f"sg13g2_stdcell_{SPEC['corner'][corner]['liberty']}.lib")


def _block_scripts(corner):
    return {"timing": B.sta_script(FAKE, corner), "reset_checks": B.reset_script(FAKE, corner),
            "reset_pulse": B.pulse_script(FAKE, corner),
            "sdf": O.sdf_script(FAKE, B.TOP, B.SDC, FAKE, corner, spef=B.spef(FAKE, corner))[0]}


def _adder_scripts(corner, variant):
    """As run_variant() makes them: the SDF script extracts the SPEF the
    others read."""
    sdf, _, netlist, spef = O.sdf_script(FAKE, A.top(8), A.SDC, FAKE, corner, ours=variant == "ours", rename=True)
    return {"timing": A.sta_script(netlist, spef, 8, variant),
            "power": A.power_script(netlist, spef, 8, f"{FAKE}/x.vcd", variant), "sdf": sdf}


SCRIPTS = ([("block", B.TOP, c, "ours", _block_scripts) for c in SPEC["sta"]["block"]["corners"]] +
           [("adder", A.top(8), c, v, lambda c, v=v: _adder_scripts(c, v))
            for c in SPEC["sta"]["adder"]["corners"] for v in A.VARIANTS])


def test_the_flows_time_at_the_corners_the_spec_names():
    assert B.CORNERS == tuple(SPEC["sta"]["block"]["corners"]) and B.SDF_CORNER == SPEC["sta"]["block"]["sdf_corner"]
    assert [A.CORNER] == SPEC["sta"]["adder"]["corners"] == [SPEC["sta"]["adder"]["sdf_corner"]]
    assert sorted(_block_scripts("typ")) == sorted(SPEC["sta"]["block"]["scripts"])
    assert sorted(_adder_scripts("typ", "ours")) == sorted(SPEC["sta"]["adder"]["scripts"])


@pytest.mark.parametrize("flow,top,corner,variant,scripts", SCRIPTS, ids=[f"{s[0]}-{s[2]}-{s[3]}" for s in SCRIPTS])
def test_each_sta_script_reads_its_corners_liberty_spef_and_sdc_and_constrains_nothing(flow, top, corner, variant,
                                                                                        scripts):
    libs = [_kits(corner)] + ([_ours(corner)] if variant == "ours" else [])
    problems = []
    for name, text in scripts(corner).items():
        problems += S.sta_problems(flow, name, corner, text, libs, lambda rc: rcx.spef_name(top, rc))
    assert SPEC_DIFFS.ok(len(problems)), problems


def _slow_timing():
    return B.sta_script(FAKE, "slow")


STA_DAMAGES = [   # (script text at slow, old, new, what)
    (lambda: _slow_timing(), "lm_block_max.spef", "lm_block_nom.spef", "SPEF"),
    (lambda: _slow_timing(), "link_muller_slow_1p08V_125C.lib", "link_muller_slow_1p35V_125C.lib", "Liberty"),
    (lambda: _slow_timing(), "flows/block/constraint.sdc", "flows/adder/constraint.sdc", "SDC"),
    (lambda: _slow_timing(), "set sta_dynamic_loop_breaking 1\n", "", "settings"),
    (lambda: _slow_timing(), "check_setup", "set_timing_derate -late 1.001\ncheck_setup", "derates"),
    (lambda: _slow_timing(), "check_setup", "set_load 0.001 [all_outputs]\ncheck_setup", "own constraints"),
    (lambda: B.reset_script(FAKE, "slow"), "reset_checks.sdc", "reset_pulse.sdc", "sourced"),
    (lambda: O.sdf_script(FAKE, "lm_adder8", A.SDC, FAKE, "slow", rename=True)[0],
     "ihp-sg13g2.max.magic.rules", "ihp-sg13g2.nom.magic.rules", "extraction rules"),
]


@pytest.mark.parametrize("script,old,new,what", STA_DAMAGES, ids=[d[3] for d in STA_DAMAGES])
def test_an_sta_script_with_one_value_changed_is_caught(script, old, new, what):
    text = script()
    assert text.count(old) == 1
    flow, top, name = ("adder", "lm_adder8", "sdf") if "rules" in what else \
        ("block", B.TOP, {"sourced": "reset_checks"}.get(what, "timing"))
    problems = S.sta_problems(flow, name, "slow", text.replace(old, new), [_kits("slow"), _ours("slow")],
                              lambda rc: rcx.spef_name(top, rc))
    assert _caught(problems, what), problems


# --------------------------------------------------------------- Liberty
LIBS = [f for f in library.COMMITTED if f.endswith(".lib")]


@pytest.mark.parametrize("name", LIBS)
def test_each_committed_liberty_carries_the_spec_limits(name):
    assert SPEC_DIFFS.ok(len(S.liberty_problems(open(os.path.join(ROOT, "library", name)).read())))


LIB_DAMAGES = [   # (old, new, what): one in the last printed digit
    ("default_max_fanout : 8;", "default_max_fanout : 9;", "header"),
    ("default_max_transition : 2.5074;", "default_max_transition : 2.5075;", "header"),
    ("max_capacitance : 0.6;", "max_capacitance : 0.601;", "lm_c2_2.Y"),
    ("min_capacitance : 0.001;", "min_capacitance : 0.002;", "lm_c2_1.Y"),
    ("max_transition : 2.5074;", "max_transition : 2.5073;", "lm_c2_1.A"),
]


@pytest.mark.parametrize("old,new,what", LIB_DAMAGES, ids=[f"{d[2]}-{d[0].split()[0]}" for d in LIB_DAMAGES])
def test_a_liberty_with_one_limit_changed_is_caught(old, new, what):
    text = open(os.path.join(ROOT, "library", liberty.file_name("typ"))).read()
    at = text.index(f"cell ({what.split('.')[0]})") if "." in what else 0
    bad = text[:at] + text[at:].replace(old, new, 1)
    assert bad != text
    assert _caught(S.liberty_problems(bad), what)


def _kit_problems(spec):
    """The spec's limits against the kit's own at every corner: its header
    defaults, and per drive k the load limits of sg13g2_inv_k's Y and the
    slew limit of its A."""
    want = spec["liberty"]
    drives = sorted({str(drive_of(n)) for n in cells.names()})
    p = []
    for tag in sorted({c.tag for c in liberty.CORNERS.values()}):
        kit = S.liberty_limits(open(kit_file("libs.ref", "sg13g2_stdcell", "lib", f"sg13g2_stdcell_{tag}.lib")).read())
        if kit["header"] != want["header"]:
            p.append(f"{tag} header {kit['header']}, the spec says {want['header']}")
        if sorted(want["output"]["max_capacitance"]) != drives:
            p.append(f"the spec's drives {sorted(want['output']['max_capacitance'])}, the library's {drives}")
        for k in drives:
            y = kit["output"][(f"sg13g2_inv_{k}", "Y")]
            a = kit["input"][(f"sg13g2_inv_{k}", "A")]
            ours = {"min_capacitance": want["output"]["min_capacitance"],
                    "max_capacitance": want["output"]["max_capacitance"].get(k)}
            if y != ours or a != want["input"]:
                p.append(f"{tag} sg13g2_inv_{k}: Y {y}, A {a}; the spec says {ours}, {want['input']}")
    return p


def test_the_spec_limits_are_the_kits():
    assert _kit_problems(SPEC) == []


@pytest.mark.parametrize("section,key,value", [("output", "max_capacitance", {"1": 0.3, "2": 0.601}),
                                               ("header", "default_max_fanout", 9),
                                               ("input", "max_transition", 2.5073)])
def test_a_spec_limit_off_the_kits_is_caught(section, key, value):
    bad = copy.deepcopy(SPEC)
    bad["liberty"][section][key] = value
    assert _kit_problems(bad)


def test_the_liberty_writer_takes_its_header_limits_from_the_spec():
    """The writer on the spec, and a scratch copy of the product whose spec
    says default_max_fanout = 9 writes 9."""
    assert S.liberty_limits(liberty.header("x", "typ"))["header"] == SPEC["liberty"]["header"]
    d = work_dir("spec", "fanout_9")
    scratch = planted.copy(os.path.join(d, "copy"))
    path = os.path.join(scratch, "flows", "spec.toml")
    text = open(path).read()
    changed = re.sub(r"(?m)^default_max_fanout = \d+$", "default_max_fanout = 9", text)
    assert changed != text
    with open(path, "w") as f:
        f.write(changed)
    header = planted.run(scratch, "import json\nfrom link_muller.views import liberty\n"
                         "print(json.dumps(liberty.header('x', 'typ')))", d)
    assert "default_max_fanout : 9;" in header


# ------------------------------------------------------------ RC corners
def test_each_rc_corner_is_a_rules_file_of_the_kit_read_where_it_lies():
    kit = os.path.join(pdk_root(), SPEC["rc"]["dir"])
    assert sorted(SPEC["rc"]["order"]) == sorted(SPEC["rc"]["rules"])
    for rc in SPEC["rc"]["rules"]:
        assert os.path.isfile(S.rules(rc)) and os.path.dirname(S.rules(rc)) == kit
    assert {c["rc"] for c in SPEC["corner"].values()} == set(SPEC["rc"]["rules"])
    assert {c for f in SPEC["sta"].values() for c in f["corners"]} <= set(SPEC["corner"])
    copied = [os.path.join(d, f) for d, sub, files in os.walk(ROOT) for f in files if f.endswith(".rules")
              if not os.path.relpath(d, ROOT).startswith(("build", ".git"))]
    assert copied == []


def test_each_liberty_corner_is_the_one_the_library_and_the_flows_name():
    for corner, c in SPEC["corner"].items():
        assert liberty.CORNERS[corner].tag == c["liberty"]
        for flow in SPEC["flow"].values():
            sets = dict(flow["sets"], **flow.get("sets_when", {}).get("LM_VARIANT=ours", {}))
            assert sets[f"ADDITIONAL_{corner.upper()}_LIBS"] == f"$(LM_ROOT)/library/link_muller_{c['liberty']}.lib"


def test_the_spec_pairs_slow_with_the_heaviest_rc_and_fast_with_the_lightest():
    order = SPEC["rc"]["order"]
    assert (order.index(S.rc_of("fast")), order.index(S.rc_of("typ")), order.index(S.rc_of("slow"))) == (0, 1, 2)
