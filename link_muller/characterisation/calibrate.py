"""Check the bench against the kit: kit cells characterised exactly as our
cells are, against the kit's own Liberty.

Timing (compare): sg13g2_inv_1, extracted by Magic from the kit's GDS.  The
lightest-load column (1 fF) is not compared: there Magic's output-node
capacitance (sidewall counted twice, 0.47 fF against 0.33 fF from
klayout-pex, see shared notes) is a large part of the load.

Capacitance, energy, leakage (compare_power): sg13g2_inv_1, sg13g2_nand2_1
and the latch sg13g2_dlhq_1, on two netlists of each: Magic's extraction
(what our own cells go through) and the kit's own schematic netlist.  The
kit's Liberty follows the schematic: its energies per cycle match our bench
on the schematic netlist and sit below the extracted one by about the C*V^2
of Magic's wiring on the output (0.46 fF on sg13g2_inv_1's Y); the bench's
method is judged on the schematic netlist, the extraction's share is shown
beside it."""
import math
import os
import re

from ..checks.gates import CAL_CAPACITANCE, CAL_ENERGY, CAL_LEAKAGE
from ..extremes import farthest
from ..technology import kit_file
from . import bench as B
from . import extract
from . import libread
from .run import Subject, characterise

CELL = "sg13g2_inv_1"
FIRST_LOAD = 1   # compare load index 1..6


def _inv(v, y):
    return 1 - v["A"]


def _nand2(v, y):
    return 1 - (v["A"] & v["B"])


def _latch(v, y):
    return v["D"] if v["GATE"] else y


# kit cell -> (inputs, output, behaviour)
KIT_CELLS = {"sg13g2_inv_1": (["A"], "Y", _inv),
             "sg13g2_nand2_1": (["A", "B"], "Y", _nand2),
             "sg13g2_dlhq_1": (["D", "GATE"], "Q", _latch)}


def kit_subject(work, name, netlist="extracted"):
    inputs, out, fn = KIT_CELLS[name]
    if netlist == "extracted":
        sp = extract.magic(kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"), name,
                           os.path.join(work, "extract"))
    else:
        sp = kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    # the latch keeps its state inside, behind its output buffer: bring it
    # there by input sequences (Bench.start)
    return Subject(name, list(inputs), [out], fn, sp, extract.ports(sp, name), ic_start=name != "sg13g2_dlhq_1")


def subject(work):
    return kit_subject(work, CELL)


def compare(work, corners=("typ", "slow"), jobs=None, log=print):
    """{(corner, table): (worst |error| %, at (slew, load))} over every compared point."""
    res = characterise([subject(work)], corners, work, jobs=jobs, log=log, what=("arcs",))
    out = {}
    for corner in corners:
        r = res[(CELL, corner)]
        body = libread.cell(open(B.kit_liberty(corner)).read(), CELL)
        tg = libread.timing(body, "Y", "A")[0]
        for arc, tab in r.arcs.values():
            for k, name in ((0, f"cell_{arc.out_edge}"), (1, f"{arc.out_edge}_transition")):
                kit = libread.table(tg, name)
                out[(corner, name)] = farthest([((tab[(i, j)][k] / kit[i][j] - 1) * 100, (r.slews[i], r.loads[j]))
                                                for i in range(len(r.slews)) for j in range(FIRST_LOAD, len(r.loads))],
                                               what=f"{name} error at {corner}")
    return out


def _kit_pin_attr(body, pin, name):
    for pn, pb in libread.groups(body, "pin"):
        if pn == pin:
            v = libread.attr(pb, name)
            return float(v) if v is not None else None
    return None


def _kit_cycle_energy(body, out, pin):
    """rise_power + fall_power (pJ) of `out`'s internal power related to
    `pin`, plus the pin's own internal power that applies in any state (the
    group without a `when`, where the kit puts its input stage: sg13g2_dlhq_1's
    D), which our bench's arcs include."""
    own = [0.0] * 7
    for pn, pb in libread.groups(body, "pin"):
        if pn == pin:
            for _, ip in libread.groups(pb, "internal_power"):
                if "when" not in ip:
                    own = [a + b for a, b in zip(libread.table(ip, "rise_power")[0], libread.table(ip, "fall_power")[0])]
    for pn, pb in libread.groups(body, "pin"):
        if pn != out:
            continue
        for _, ip in libread.groups(pb, "internal_power"):
            if re.search(rf'related_pin\s*:\s*"{pin}"', ip):
                r, f = libread.table(ip, "rise_power"), libread.table(ip, "fall_power")
                return [[a + b + own[i] for a, b in zip(ra, fa)] for i, (ra, fa) in enumerate(zip(r, f))]
    return None


# Energy per cycle is compared over the whole grid (mean |error|) and point
# by point up to this load: above it the kit's own tables jump by up to 20%
# from one slew to the next (sg13g2_inv_1 at 0.3 pF: 2.97, 2.83, 2.77, 2.70,
# 3.27, 3.66 fJ), which no bench follows; those points stay in the report.
ENERGY_POINT_MAX_LOAD = 0.108


def compare_power(work, corners=("typ",), jobs=None, log=print, netlists=("schematic", "extracted"),
                  what=("arcs", "caps", "leakage")):
    """Rows {(netlist, corner, cell, quantity, pin): (ours, kit, error %[, at])}:
    rise/fall_capacitance of each pin; for each pin whose rise and fall both
    move the output, the internal energy per cycle: its mean |error| over the
    7x7 grid (energy_mean_error: (mean |error| %, None, same)), its worst point
    up to ENERGY_POINT_MAX_LOAD (energy_worst) and over the whole grid
    (energy_worst_all); the leakage (mean over the states, as the kit's
    cell_leakage_power).  `what` limits the runs (and so the rows) to those
    kinds."""
    rows = {}
    for nl in netlists:
        subs = [kit_subject(os.path.join(work, nl), n, nl) for n in KIT_CELLS]
        res = characterise(subs, corners, os.path.join(work, nl), jobs=jobs, log=log,
                           what=what)
        for corner in corners:
            text = open(B.kit_liberty(corner)).read()
            vdd = B.CORNERS[corner].vdd
            for s in subs:
                r = res[(s.name, corner)]
                body = libread.cell(text, s.name)
                out = s.outputs[0]
                for pin in s.inputs:
                    for edge in ("rise", "fall"):
                        ours, kit = r.capacitance(pin, edge), _kit_pin_attr(body, pin, f"{edge}_capacitance")
                        if ours is not None and kit:
                            rows[(nl, corner, s.name, f"{edge}_capacitance", pin)] = (ours, kit, (ours / kit - 1) * 100)
                    by_edge = {a.out_edge: t for a, t in r.arcs.values() if a.pin == pin}
                    kit_e = _kit_cycle_energy(body, out, pin)
                    if set(by_edge) != {"rise", "fall"} or not kit_e:
                        continue
                    errs = []
                    for (i, j) in sorted(by_edge["rise"]):
                        e = by_edge["rise"][(i, j)][2] + by_edge["fall"][(i, j)][2] - r.loads[j] * vdd * vdd
                        errs.append((e, kit_e[i][j], (e / kit_e[i][j] - 1) * 100, (r.slews[i], r.loads[j])))
                    mean = math.fsum(abs(x[2]) for x in errs) / len(errs)
                    rows[(nl, corner, s.name, "energy_mean_error", pin)] = (mean, None, mean)
                    near = [x for x in errs if x[3][1] <= ENERGY_POINT_MAX_LOAD + 1e-9]
                    rows[(nl, corner, s.name, "energy_worst", pin)] = farthest(near, key=lambda x: x[2])
                    rows[(nl, corner, s.name, "energy_worst_all", pin)] = farthest(errs, key=lambda x: x[2])
                if r.leakage:
                    mean = math.fsum(r.leakage.values()) / len(r.leakage)
                    kit_leak = float(libread.attr(body, "cell_leakage_power"))
                    rows[(nl, corner, s.name, "leakage", "-")] = (mean, kit_leak, (mean / kit_leak - 1) * 100)
    return rows


# What the bench must meet on the kit's cells (issue: calibrate like delay),
# and on which netlist: the kit's capacitances include the pins' wiring (they
# sit 10-20% above the bare devices and within 5% of Magic's extraction), its
# energies leave out the output's (they match the bare devices and sit below
# the extraction by about the C*V^2 of Magic's wiring on the output).
LIMITS = {("extracted", "rise_capacitance"): CAL_CAPACITANCE, ("extracted", "fall_capacitance"): CAL_CAPACITANCE,
          ("schematic", "energy_mean_error"): CAL_ENERGY, ("schematic", "energy_worst"): CAL_ENERGY,
          ("extracted", "leakage"): CAL_LEAKAGE, ("schematic", "leakage"): CAL_LEAKAGE}


def failures(rows):
    """[row] outside LIMITS (each a gate on the error in %)."""
    return [(k, v) for k, v in sorted(rows.items())
            if (k[0], k[3]) in LIMITS and not LIMITS[(k[0], k[3])].ok(v[2])]
