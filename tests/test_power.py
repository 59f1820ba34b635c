"""Vectorless power through C-elements in OpenSTA.  A statetable output gets
no activity from OpenSTA, so without help `report_power` gives 0 for every
C-element and everything it drives; flows/power/lm_activity.tcl (the
README's recipe) gives each one the activity its inputs imply."""
import os
import re

from conftest import ROOT, work_dir
from link_muller.characterisation import bench as B
from link_muller.checks.gates import ACTIVITY, IDLE_POWER
from link_muller.flows import orfs as O
from link_muller.views import liberty

NETLIST = os.path.join(ROOT, "tests", "cases", "power_chain.v")
RECIPE = os.path.join(ROOT, "flows", "power", "lm_activity.tcl")
OURS = os.path.join(ROOT, "library", liberty.file_name("typ"))
DENSITY = {"a": 0.1, "b": 0.02, "c": 0.05}      # transitions per ns at the inputs


def _power(recipe, tag):
    """{pin: activity per s} and {instance: {internal, switching, leakage,
    total: W}} from OpenSTA."""
    acts = "".join(f"set_power_activity -input_ports {p} -density {d} -duty 0.5\n" for p, d in DENSITY.items())
    script = (f"read_liberty {B.kit_liberty('typ')}\nread_liberty {OURS}\nread_verilog {NETLIST}\n"
              "link_design power_chain\ncreate_clock -name v -period 10\n"
              "set_input_delay 0 -clock v [all_inputs]\n" + acts +
              (f"source {RECIPE}\ncelem_annotate_activity {OURS}\n" if recipe else "") +
              "foreach p {u2/Y u3/Y i2/Y} { set a [get_property [get_pins $p] activity]\n"
              "  puts \"ACT $p [lindex $a 0]\" }\n"
              "puts POWER\nreport_power -instances [get_cells {u2 i2 u3 i3}] -digits 6\nexit\n")
    text = O.sta(script, work_dir("power", tag), "power")
    acts = {p: float(v) for p, v in re.findall(r"^ACT (\S+) (\S+)", text, re.M)}
    power = {i: dict(zip(("internal", "switching", "leakage", "total"), map(float, cols)))
             for *cols, i in re.findall(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+) (\w+)$",
                                        text.split("POWER")[-1], re.M)}
    assert acts and power, text[-800:]
    return acts, power


def test_without_the_recipe_opensta_gives_c_elements_no_activity():
    acts, power = _power(False, "bare")
    assert acts["u2/Y"] == 0 and acts["u3/Y"] == 0
    # the C-elements keep only their inputs' own (passive) internal power:
    # nothing switches at their outputs, and the inverters they drive show
    # leakage alone, a few hundred pW where switching gives ~100 nW
    assert all(power[i]["switching"] == 0 for i in ("u2", "u3"))
    assert all(IDLE_POWER.ok(power[i]["total"]) for i in ("i2", "i3"))


def test_the_recipe_gives_each_c_element_the_activity_its_inputs_imply(record_property):
    acts, power = _power(True, "recipe")
    da, db = DENSITY["a"] * 1e9, DENSITY["b"] * 1e9        # per second, as OpenSTA reports them
    record_property("detail", f"u2/Y {acts['u2/Y']:.4g}/s (dA.dB/(dA+dB) = {da * db / (da + db):.4g}), "
                              f"u3/Y {acts['u3/Y']:.4g}/s; power u2 {power['u2']['total']:.3g} W, i2 {power['i2']['total']:.3g} W")
    assert ACTIVITY.ok(acts["u2/Y"], da * db / (da + db))
    assert ACTIVITY.ok(acts["i2/Y"], acts["u2/Y"])
    assert acts["u3/Y"] > 0
    assert all(power[i]["switching"] > 0 for i in ("u2", "u3"))
    assert all(not IDLE_POWER.ok(power[i]["total"]) for i in ("i2", "i3"))
