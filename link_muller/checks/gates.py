"""Every limit a check judges by, named once.

A gate is a limit and the one rule that applies it (`ok`); the checks and
tests judge through it and nowhere else.  tests/test_gates.py puts a case
just inside and one just past every gate, on each side that can fail and
for each kind it judges (rise and fall, each entry type, each DRC rule), and
fails when a gate lacks one.  "Just past" is the quantity's smallest step
(`step`): one 5 nm grid step for a shape, half a percentage point past a
relative band, one violation for a gate of none, one for a count.

Rules:
  none      a count of faults: ok at 0
  at_most   value <= limit            at_least  value >= limit
  below     value < limit             above     value > limit
  pct       |error in %| <= limit
  band      |value - ref| <= max(limit * |ref|, floor)
  equal     value and ref the same when printed to `step` (as the view prints them)
"""
import math
from dataclasses import dataclass

GATES = {}


@dataclass(frozen=True)
class Gate:
    key: str
    what: str
    rule: str
    limit: float
    step: float
    unit: str
    sides: tuple = ("high",)
    kinds: tuple = ("",)
    floor: float = 0.0

    def ok(self, value, ref=None):
        r = self.rule
        if r == "none":
            return value == 0
        if r == "at_most":
            return value <= self.limit
        if r == "at_least":
            return value >= self.limit
        if r == "below":
            return value < self.limit
        if r == "above":
            return value > self.limit
        if r == "pct":
            return abs(value) <= self.limit
        if r == "band":
            return abs(value - ref) <= self.width(ref)
        if r == "equal":
            n = max(0, round(-math.log10(self.step)))
            return f"{value:.{n}f}" == f"{ref:.{n}f}"
        raise ValueError(f"{self.key}: unknown rule {r}")

    def width(self, ref):
        """A band gate's half-width about its reference: the larger of the
        relative limit and the floor."""
        return max(self.limit * abs(ref), self.floor)


def gate(key, what, rule, limit, step, unit, **kw):
    g = Gate(key, what, rule, limit, step, unit, **kw)
    assert key not in GATES, key
    GATES[key] = g
    return g


HL = ("high", "low")
EDGES = ("rise", "fall")

# --- the cells' layout -------------------------------------------------------
DRC = gate("DRC", "kit DRC violations of a cell, alone or abutted", "none", 0, 1, "violations",
           kinds=("M1.b", "Gat.b", "Act.b"))
LVS = gate("LVS", "kit LVS differences against the CDL written from the description", "none", 0, 1,
           "differences", kinds=("net", "device", "pin", "port order", "W/L"))
ROW_HEIGHT = gate("ROW_HEIGHT", "cell height against the kit's CoreSite row", "equal", 0, 0.001, "um", sides=HL)
SITE_WIDTH = gate("SITE_WIDTH", "cell width beyond a whole number of CoreSites", "none", 0, 0.005, "um")
C2_1_SITES = gate("C2_1_SITES", "width of lm_c2_1", "at_most", 8, 1, "sites")
LEF_PORT = gate("LEF_PORT", "LEF port against the layout's Metal1 of its net (XOR)", "none", 0, 0.005, "um",
                sides=HL, kinds=("x", "y"))
ANTENNA = gate("ANTENNA", "ANTENNADIFFAREA against the layout's drain diffusion", "equal", 0, 0.0001, "um2",
               sides=HL)
MAGIC_PORTS = gate("MAGIC_PORTS", "pins that plain Magic extraction misses as ports", "none", 0, 1, "pins")
LABELS = gate("LABELS", "pin labels off plain Metal1 of their pin", "none", 0, 1, "labels")
PIN_ACCESS = gate("PIN_ACCESS", "pins OpenROAD's pin access cannot reach", "none", 0, 1, "pins")
FIGHTS = gate("FIGHTS", "states where conducting channels join VDD to VSS", "none", 0, 1, "states")
# A traced, moved or lightly edited kit cell is a copy: XOR (Activ, GatPoly,
# Metal1) against every kit cell, both orientations, every shift of one
# database unit across our boundary, inside the kit cell's footprint, must
# exceed this.
KIT_XOR = gate("KIT_XOR", "XOR area against the closest kit cell, inside its footprint at every shift",
               "above", 1.0, 0.01, "um2", sides=("low",))

# --- models and sequences ----------------------------------------------------
SEQ_CHANGES = gate("SEQ_CHANGES", "input changes in a cell's extracted-vs-model sequence", "at_least", 200, 1,
                   "changes", sides=("low",))
Y_HIGH = gate("Y_HIGH", "settled Y read as 1 (share of VDD)", "above", 0.8, 0.001, "VDD", sides=("low",))
Y_LOW = gate("Y_LOW", "settled Y read as 0 (share of VDD)", "below", 0.2, 0.001, "VDD", sides=("high",))
MODEL_MISMATCH = gate("MODEL_MISMATCH", "steps where extracted silicon and the Verilog model disagree", "none",
                      0, 1, "steps")

# --- the Liberty against a fresh simulation (checks/views.py) ----------------
RESIM_DELAY = gate("RESIM_DELAY", "a Liberty delay against the same arc simulated afresh", "pct", 10, 0.5, "%",
                   sides=HL, kinds=("cell_rise", "cell_fall"))
# recovery/removal at a table point: the Liberty value must bracket the
# silicon boundary within this margin, base + per_slew * (control + data slew)
RACE_MARGIN = gate("RACE_MARGIN", "a recovery/removal value against the simulated boundary", "at_most", 0.005,
                   0.0001, "ns + 0.01 x the slews", sides=HL, kinds=("recovery", "removal"))
RACE_MARGIN_PER_SLEW = 0.01
MPW_MARGIN = gate("MPW_MARGIN", "a min_pulse_width against the simulated shortest pulse", "at_most", 2, 0.0001,
                  "x the pulse search's tolerance", sides=HL, kinds=("min_pulse_width",))
OFF_GRID = gate("OFF_GRID", "a constraint between table points against a fresh search", "band", 0.10, 0.005,
                "", sides=HL, kinds=("recovery", "removal"), floor=0.005)
CAL_DELAY = gate("CAL_DELAY", "the characteriser's bench against the kit's Liberty on sg13g2_inv_1", "pct", 10,
                 0.5, "%", sides=HL, kinds=("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
CAL_CAPACITANCE = gate("CAL_CAPACITANCE", "bench input capacitance against the kit's", "pct", 10, 0.5, "%",
                       sides=HL, kinds=("rise_capacitance", "fall_capacitance"))
CAL_ENERGY = gate("CAL_ENERGY", "bench internal energy per cycle against the kit's", "pct", 15, 0.5, "%",
                  sides=HL, kinds=("energy_mean_error", "energy_worst"))
CAL_LEAKAGE = gate("CAL_LEAKAGE", "bench leakage against the kit's", "pct", 15, 0.5, "%", sides=HL,
                   kinds=("leakage",))
# the Liberty prints 5 significant digits: one step is 1e-4 of the value
LIB_STEP = 1e-4
CAP_RANGE = gate("CAP_RANGE", "an input capacitance outside its own *_capacitance_range", "none", 0, LIB_STEP,
                 "relative", sides=HL, kinds=EDGES)
MAX_CAP = gate("MAX_CAP", "max_capacitance against the kit inverter of the same drive", "equal", 0, 1e-6, "pF",
               sides=HL)
DRIVE_RATIO = gate("DRIVE_RATIO", "a _2 cell's delay over its _1's at the _1's largest load", "below", 1.0,
                   LIB_STEP, "x", kinds=EDGES)

# --- the independent Liberty audit (checks/audit*.py) ------------------------
_E = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition"),
      "energy": ("rise_power", "fall_power", "internal_power"),
      "capacitance": ("capacitance", "rise_capacitance", "fall_capacitance"),
      "leakage": ("leakage_power", "cell_leakage_power"),
      "constraint": ("recovery", "removal", "min_pulse_width")}
AUDIT = {
    "delay": gate("AUDIT_DELAY", "audited delay", "band", 0.10, 0.005, "", sides=HL, kinds=_E["delay"],
                  floor=0.003),
    "transition": gate("AUDIT_TRANSITION", "audited transition", "band", 0.10, 0.005, "", sides=HL,
                       kinds=_E["transition"], floor=0.003),
    "energy": gate("AUDIT_ENERGY", "audited energy", "band", 0.15, 0.005, "", sides=HL, kinds=_E["energy"]),
    "capacitance": gate("AUDIT_CAPACITANCE", "audited capacitance", "band", 0.10, 0.005, "", sides=HL,
                        kinds=_E["capacitance"]),
    "leakage": gate("AUDIT_LEAKAGE", "audited leakage", "band", 0.20, 0.005, "", sides=HL, kinds=_E["leakage"]),
    "constraint": gate("AUDIT_CONSTRAINT", "audited recovery, removal, pulse width", "band", 0.10, 0.005, "",
                       sides=HL, kinds=_E["constraint"], floor=0.005),
}
AUDIT_PUSHOUT = gate("AUDIT_PUSHOUT", "a raced output's crossing over its unraced delay (recovery met)",
                     "at_most", 1.10, 0.001, "x", kinds=("recovery",))
AUDIT_GLITCH = gate("AUDIT_GLITCH", "how far a raced or held output moves (removal met, state held)", "below",
                    0.10, 0.001, "VDD", kinds=("removal", "hold"))

# --- flows: the routed block, the adders, OpenSTA ----------------------------
ROUTE = gate("ROUTE", "detailed-route violations of a routed block", "none", 0, 1, "violations")
BLOCK_DRC = gate("BLOCK_DRC", "kit DRC violations of a routed block's merged GDS", "none", 0, 1, "violations")
BLOCK_LVS = gate("BLOCK_LVS", "kit LVS differences of a routed block", "none", 0, 1, "differences")
UNCUT_LOOPS = gate("UNCUT_LOOPS", "OpenSTA loops that the SDC does not cut at a latch enable", "none", 0, 1,
                   "loops")
ADDER_LOOPS = gate("ADDER_LOOPS", "OpenSTA loops through our C-elements in the adder", "none", 0, 1, "loops")
KIT_LOOP_CUTS = gate("KIT_LOOP_CUTS", "arcs OpenSTA cuts in the kit-only adder (one per gate-built C-element)",
                     "at_least", 32, 1, "arcs", sides=("low",))
RESET_SLACK = gate("RESET_SLACK", "slack of a reset's recovery, removal and pulse width in the block", "above",
                   0.0, 0.001, "ns", sides=("low",), kinds=("recovery", "removal", "min_pulse_width"))
UNREPORTED_RESETS = gate("UNREPORTED_RESETS", "reset and set pins' checks an OpenSTA report leaves out", "none", 0,
                         1, "checks", kinds=("recovery", "removal", "min_pulse_width"))
GLS_MARGIN = gate("GLS_MARGIN", "the routed adder's worst forward margin in its test bench", "above", 0.0, 0.001,
                  "ns", sides=("low",))
ACTIVITY = gate("ACTIVITY", "a C-element's activity against dA.dB/(dA+dB) of its inputs", "band", 0.01, 0.0001,
                "", sides=HL)
SPEC_DIFFS = gate("SPEC_DIFFS", "values of an SDC, config.mk, STA script or Liberty limit not the spec's", "none", 0,
                  1, "values", kinds=("sdc", "config.mk", "sta script", "liberty"))
RC_ORDER = gate("RC_ORDER", "a lighter RC corner's SPEF capacitance over the next heavier one's", "below", 1.0,
                1e-4, "x")
IDLE_POWER = gate("IDLE_POWER", "an inverter's power behind a C-element OpenSTA gives no activity", "below",
                  1e-9, 1e-12, "W", sides=("high",))


def race_margin(control_slew, data_slew):
    """ns a recovery/removal value may lie from the simulated boundary at a
    table point: above the race search's resolution at every point."""
    return RACE_MARGIN.limit + RACE_MARGIN_PER_SLEW * (control_slew + data_slew)
