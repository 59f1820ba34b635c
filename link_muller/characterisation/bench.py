"""Our ngspice harness for state-holding cells.

For each timing arc the bench starts the cell in the state the arc needs:
the inputs at their values from t=0 and the DC operating point found with
Y held at its value (a state-holding cell has two; the initial condition
picks the one the arc starts from, and the run checks Y there).  It then
moves the related input with the table's slew and measures, on the
extracted netlist with its parasitic capacitance:
  delay (50%-50%), output transition (20%-80%, as the kit's slew thresholds),
  the energy drawn from VDD (the Liberty writer turns it into internal energy).
Beside the arcs:
  input capacitance by delay matching: the pin driven by a step through a
    resistor R reaches 50% at t50; the pin's capacitance is the capacitor that
    would do the same, t50 / (R ln 2), averaged over drive resistances and loads;
  the energy of input edges that leave the output alone (passive power);
  leakage: the power all sources deliver (VDD and the inputs, whose gate
    current the cell draws) in each stable state.
All points of one arc run in one ngspice process (an unrolled .control loop
of alter/tran/meas); arcs and corners run in parallel processes.
"""
import math
import itertools
import os
import re
import shutil
import subprocess
from collections import deque
from dataclasses import dataclass
from functools import lru_cache

from .. import corners as C
from ..errors import LinkMullerError
from ..technology import kit_file

SLEW_LO, SLEW_HI = 0.2, 0.8      # kit: slew_lower/upper_threshold_pct 20/80
DELAY_TH = 0.5                   # kit: input/output_threshold_pct 50
TSTEP_PER_SLEW = 0.1             # tran print step per input slew
# The time step is left to ngspice's truncation-error control (trtol=1, a
# largest step of TMAX): against a 1 ps fixed-step reference this is within
# 0.5% on delay, 1.2% on energy and 4.3% on the lightest-load transition of
# lm_c2_1, where a step held to a tenth of the input slew (floor 10 ps) was
# off by up to 1.6%, 4.6% and 10.2%, and took 1.7x as long.
TMAX = 1.0
SOLVER = "method=gear trtol=1"
STEP = 0.2                       # ns between the steps of an input sequence
EDGE = 0.02                      # ns, the edges of an input sequence
T0 = 0.05                        # ns from the DC start to the measured edge


# The corners we characterise (the kit's six Liberty corners) and check.
CORNERS = C.LIBERTY


def kit_liberty(corner):
    return kit_file("libs.ref", "sg13g2_stdcell", "lib", f"sg13g2_stdcell_{CORNERS[corner].tag}.lib")


@lru_cache(maxsize=None)
def kit_indices(drive=1):
    """The kit's NLDM axes (input slew ns, load pF) for a cell of drive
    `drive`: the slews of its delay template, and the load axis and
    max_capacitance that the kit gives its inverter of that drive
    (sg13g2_inv_<drive>; the kit doubles both per drive)."""
    from . import libread
    text = open(kit_liberty("typ")).read()
    m = re.search(r"lu_table_template\s*\(\s*TIMING_DELAY_7x7ds1\s*\)\s*\{(.*?)\}", text, re.S)
    if not m:
        raise LinkMullerError("the kit's Liberty has no TIMING_DELAY_7x7ds1 template")
    idx = re.findall(r'index_\d\s*\(\s*"([^"]+)"', m.group(1))
    slews = [float(v) for v in idx[0].split(",")]
    try:
        inv = libread.cell(text, f"sg13g2_inv_{drive}")
    except KeyError:
        raise LinkMullerError(f"the kit has no sg13g2_inv_{drive}: drive {drive} is not defined")
    loads = libread.index(libread.timing(inv, "Y", "A")[0], "cell_rise")
    return slews, loads


@lru_cache(maxsize=None)
def kit_max_capacitance(drive=1):
    """max_capacitance of the kit's inverter of drive `drive` (pF)."""
    from . import libread
    inv = libread.cell(open(kit_liberty("typ")).read(), f"sg13g2_inv_{drive}")
    for name, body in libread.groups(inv, "pin"):
        if name == "Y":
            return float(libread.attr(body, "max_capacitance"))
    raise LinkMullerError(f"sg13g2_inv_{drive} has no max_capacitance on Y")


@lru_cache(maxsize=1)
def kit_constraint_indices():
    """Transition axis of the kit's constraint template (CONSTRAINT_4x4)."""
    text = open(kit_liberty("typ")).read()
    m = re.search(r"lu_table_template\s*\(\s*CONSTRAINT_4x4\s*\)\s*\{(.*?)\}", text, re.S)
    if not m:
        raise LinkMullerError("the kit's Liberty has no CONSTRAINT_4x4 template")
    return [float(v) for v in re.findall(r'index_1\s*\(\s*"([^"]+)"', m.group(1))[0].split(",")]


@dataclass
class Arc:
    pin: str
    in_edge: str          # 'rise' | 'fall'
    out_edge: str
    others: dict          # values of the other inputs during the edge
    steps: list           # input vectors from a forced start to just before the edge
    y_before: int

    @property
    def when(self):
        return "&".join(k if v else f"!{k}" for k, v in sorted(self.others.items()))

    @property
    def key(self):
        return f"{self.pin}_{self.in_edge}"

    @property
    def state_key(self):
        """The key and the state the edge starts from (one run folder holds
        the runs of every state)."""
        return f"{self.key}_" + "".join(f"{k}{v}" for k, v in sorted(self.others.items())) + f"_Y{self.y_before}"


def _vec_key(v):
    return tuple(sorted(v.items()))


def _arc_states(cell):
    """Every (input edge, state of the other inputs and Y) from which the
    edge moves Y and which the inputs can reach, in a fixed order."""
    ins = list(cell.inputs)
    for p in ins:
        rest = [q for q in ins if q != p]
        for vals in itertools.product((0, 1), repeat=len(rest)):
            others = dict(zip(rest, vals))
            for y in (0, 1):
                for a, b, edge in ((0, 1, "rise"), (1, 0, "fall")):
                    before = dict(others, **{p: a})
                    after = dict(others, **{p: b})
                    if cell.next_state(before, y) != y:
                        continue
                    y2 = cell.next_state(after, y)
                    if y2 == y:
                        continue
                    steps = _path_to(cell, before, y)
                    if steps is not None:
                        yield Arc(p, edge, "rise" if y2 else "fall", others, steps, y)


def arcs(cell):
    """Every (input edge -> output edge) the cell's next-state function allows,
    each in the first state found (with a way to reach it)."""
    found = {}
    for a in _arc_states(cell):
        found.setdefault((a.pin, a.in_edge), a)
    return [found[k] for k in sorted(found)]


def arc_states(cell, pin, edge):
    """[Arc] of that pin and edge in every state from which it moves Y, the
    one arcs() picks first."""
    return [a for a in _arc_states(cell) if (a.pin, a.in_edge) == (pin, edge)]


def _path_to(cell, target, y_target):
    """Input vectors, one input changing at a time, from a vector that forces
    the output to (target, y_target)."""
    ins = list(cell.inputs)
    starts = []
    for vals in itertools.product((0, 1), repeat=len(ins)):
        v = dict(zip(ins, vals))
        if cell.next_state(v, 0) == cell.next_state(v, 1):
            starts.append((v, cell.next_state(v, 0)))
    seen = set()
    queue = deque([(v, y, [v]) for v, y in starts])
    while queue:
        v, y, path = queue.popleft()
        if v == target and y == y_target:
            return path
        k = (_vec_key(v), y)
        if k in seen:
            continue
        seen.add(k)
        for q in ins:
            w = dict(v, **{q: 1 - v[q]})
            queue.append((w, cell.next_state(w, y), path + [w]))
    return None


def install_spiceinit(run_dir):
    """The kit's .spiceinit beside the decks; parallel benches share a folder,
    so it is replaced atomically, never seen half-copied."""
    os.makedirs(run_dir, exist_ok=True)
    tmp = os.path.join(run_dir, f".spiceinit.{os.getpid()}")
    shutil.copy(kit_file("libs.tech", "ngspice", ".spiceinit"), tmp)
    os.replace(tmp, os.path.join(run_dir, ".spiceinit"))


def ngspice_env():
    """The kit's .spiceinit wants PDK and PDK_ROOT; one thread per ngspice, since
    we run one process per core, and ngspice's spinning OpenMP threads made
    eight parallel runs 50x slower than one (passive waiting cures it)."""
    if shutil.which("ngspice") is None:
        raise LinkMullerError("ngspice not found on PATH")
    return dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(kit_file()), OMP_NUM_THREADS="1",
                OMP_WAIT_POLICY="passive", GOMP_SPINCOUNT="0")


# Every deck opens its control block so.  num_threads=1: ngspice otherwise
# evaluates the OSDI devices on several OpenMP threads even with
# OMP_NUM_THREADS=1, and with passive waiting (needed when benches run side by
# side) the threads' wake-ups doubled the wall time of a single-core run.
CONTROL = [".control", "set noaskquit", "set num_threads=1"]


SHAPE_LEVELS = (0.001, 0.01, 0.03, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.97, 0.99, 0.999)


def driver_shape(run_dir):
    """The normalised edge of a real gate: the kit's sg13g2_inv_1 (its own
    schematic netlist) driving a second one, at typical.  Returns
    {'rise'|'fall': [(t, level)]}, t in units of the 20-80% slew from the 50%
    point, level 0..1 of the swing.  Linear ramps miss the kit's tables by up to
    19% where input and output slews are alike; this shape lands within 10%."""
    install_spiceinit(run_dir)
    spice = kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    lines = ["* driver shape", ".lib cornerMOSlv.lib mos_tt", f".include {spice}", ".temp 25",
             "VVDD vdd 0 1.2", "VVSS vss 0 0", "Va a 0 PWL(0 0 1n 0 1.5n 1.2 4n 1.2 4.5n 0)",
             "X1 y a vdd vss sg13g2_inv_1", "X2 z y vdd vss sg13g2_inv_1", "CY y 0 40f", "CZ z 0 40f",
             *CONTROL, "tran 1p 7n"]
    for edge, td in (("fall", 0.9), ("rise", 3.9)):
        for k, q in enumerate(SHAPE_LEVELS):
            lev = q if edge == "rise" else 1 - q
            lines.append(f"meas tran t{k} when v(y)={lev * 1.2} {edge}=1 td={td}n")
        lines.append(f"echo \"RES {edge} " + " ".join(f"$&t{k}" for k in range(len(SHAPE_LEVELS))) + "\"")
    lines.append(".endc")
    deck = os.path.join(run_dir, "driver_shape.sp")
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n.end\n")
    env = ngspice_env()
    proc = subprocess.run(["ngspice", "-b", "driver_shape.sp"], cwd=run_dir, env=env, capture_output=True, text=True)
    shape = {}
    for ln in proc.stdout.splitlines():
        if ln.startswith("RES "):
            edge, *ts = ln.split()[1:]
            ts = [float(t) for t in ts]
            lv = {q: t for q, t in zip(SHAPE_LEVELS, ts)}
            slew = lv[SLEW_HI] - lv[SLEW_LO]
            shape[edge] = [((t - lv[DELAY_TH]) / slew, q) for q, t in zip(SHAPE_LEVELS, ts)]
    if set(shape) != {"rise", "fall"}:
        raise LinkMullerError(f"driver shape simulation failed; see {deck}")
    return shape


def edge_points(shape, edge, t_start, slew, v_from, v_to):
    """PWL points of one shaped edge starting at t_start; returns (points, t50, t_end)."""
    sh = shape[edge]
    t50 = t_start - sh[0][0] * slew
    pts = [(t_start, v_from)] + [(t50 + tn * slew, v_from + (v_to - v_from) * q) for tn, q in sh[1:]]
    pts.append((pts[-1][0] + 0.001, v_to))
    return pts, t50, pts[-1][0]


def settle_time(load_pf):
    """Time after the input ramp to let the output finish (ns)."""
    return 1.0 + 25.0 * load_pf


class Bench:
    """An ngspice run folder for one cell at one corner.  The cell's output
    port (whatever its name) is the deck's node y."""

    def __init__(self, run_dir, corner, netlist, cell_name, ports, output="Y", ic_start=True):
        self.dir = run_dir
        self.ic_start = ic_start
        self.corner = C.get(corner)
        self.netlist = os.path.abspath(netlist)
        self.cell = cell_name
        self.ports = ports
        self.output = output
        install_spiceinit(run_dir)

    def header(self, inputs, reltol=1e-4, series_r=None, envelope=None, y0=None, solver=SOLVER, restartable=False):
        """The deck's netlist: supplies, one PWL source per input (a source
        `v<pin>`; where series_r names the pin, the source drives it through
        that many ohms), the cell and its load CL on y.  The pin `envelope`
        follows the higher of two PWL sources vf<pin> and vr<pin> instead: a
        falling edge and a later rising one make a low pulse of any width,
        down to pulses too short to reach the rail.  y0 (0 or 1) picks the
        DC start with Y at that value; restartable lets restart() change it
        between runs."""
        c = self.corner
        series_r = series_r or {}
        conn = " ".join("y" if p == self.output else p.lower() for p in self.ports)
        lines = [f"* link-muller bench: {self.cell} at {c.name}",
                 f".lib cornerMOSlv.lib {c.section}",
                 f".include {self.netlist}",
                 f".temp {c.temp:g}",
                 f".option {solver} reltol={reltol:g}",
                 f"VVDD vdd 0 {c.vdd:g}",
                 "VVSS vss 0 0"]
        for p in inputs:
            q = p.lower()
            if p == envelope:
                lines += [f"Vf{q} f_{q} 0 PWL(0 0 1 0)", f"Vr{q} r_{q} 0 PWL(0 0 1 0)",
                          f"B{q} {q} 0 V = max(v(f_{q}), v(r_{q}))"]
            elif p in series_r:
                lines += [f"V{q} s_{q} 0 PWL(0 0 1 0)", f"R{q} s_{q} {q} {series_r[p]:g}"]
            else:
                lines.append(f"V{q} {q} 0 PWL(0 0 1 0)")
        lines += [f"XDUT {conn} {self.cell}", "CL y 0 1f"]
        if y0 is not None and self.ic_start:
            # an initial condition, not a nodeset: the operating point is
            # found with Y held there (a nodeset is a hint that high-ohmic
            # inputs let Newton ignore), and Y is released at t=0
            if restartable:
                # the same held start, but from a source that restart() can
                # move between runs: Bhold ties Y to v(ystart) through 1 mOhm
                # for the DC start and lets go within the first picosecond
                lines += [f"Vystart ystart 0 {c.vdd * y0:g}", "Vhold hold 0 PWL(0 1 1p 0)",
                          "Bhold y 0 I = v(hold) * (v(y) - v(ystart)) * 1e3"]
            else:
                lines.append(f".ic v(y)={c.vdd * y0:g}")
        return lines

    def restart(self, y0):
        """Control lines that start the next runs from a DC start with Y at
        y0, in a deck whose header has restartable=True: states change
        without a new deck (a new ngspice, or `reset`, reads the models
        again: 0.2 s, more than a short run)."""
        return [f"alter vystart dc = {self.corner.vdd * y0:g}"] if self.ic_start else []

    def start(self, steps):
        """(input vectors, their duration ns) that bring the cell to the
        state `steps` ends in: its last vector alone from the DC start where
        Y sets the state (ic_start), else the whole sequence of single-input
        steps from a vector that forces Y (for cells that keep their state
        on a node other than the output, such as the kit's latches)."""
        if self.ic_start:
            return [steps[-1]], 0.0
        return steps, STEP * (len(steps) - 1) + 0.3

    def run(self, name, lines):
        deck = os.path.join(self.dir, f"{name}.sp")
        with open(deck, "w") as f:
            f.write("\n".join(lines) + "\n.end\n")
        env = ngspice_env()
        proc = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=self.dir, env=env,
                              capture_output=True, text=True)
        with open(deck[:-3] + ".log", "w") as f:
            f.write(proc.stdout + proc.stderr)
        rows = [ln.split()[1:] for ln in proc.stdout.splitlines() if ln.startswith("RES ")]
        if proc.returncode != 0 or not rows:
            raise LinkMullerError(f"ngspice failed on {deck} (exit {proc.returncode}); see its .log")
        return rows


def pwl(points):
    return "[ " + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + " ]"


def stimulus(inputs, steps, final, t0, slew, vdd, shape, step=None):
    """PWL points per input: the preconditioning steps (`step` ns apart), then
    `final` from t0 with a shaped edge of 20-80% `slew` ns (a 1 ps step where
    shape is None).  Returns (points, t50 of that edge, its end)."""
    step = step or STEP
    pts = {p: [(0.0, vdd * steps[0][p])] for p in inputs}
    t = 0.0
    for v_prev, v in zip(steps, steps[1:]):
        t += step
        for p in inputs:
            if v[p] != v_prev[p]:
                pts[p] += [(t, vdd * v_prev[p]), (t + EDGE, vdd * v[p])]
    last = steps[-1]
    t50, t_end = t0, t0
    for p in inputs:
        if final[p] != last[p]:
            if shape is None:
                e = [(t0, vdd * last[p]), (t0 + 0.001, vdd * final[p])]
                t50, t_end = t0 + 0.0005, t0 + 0.001
            else:
                edge = "rise" if final[p] else "fall"
                e, t50, t_end = edge_points(shape, edge, t0, slew, vdd * last[p], vdd * final[p])
            pts[p] += e
    return pts, t50, t_end


def _tran(step, tstop):
    return f"tran {step:.6g}n {tstop:.6g}n 0 {TMAX:g}n"


def _start_check(bench, y_expected, vy, what):
    vdd = bench.corner.vdd
    if (float(vy) > vdd / 2) != bool(y_expected):
        raise LinkMullerError(f"{bench.cell} {what}: the DC start has Y={float(vy):.3f} V, not {y_expected}")


def characterise_arc(bench, inputs, arc, slews, loads, shape):
    """Return {(i, j): (delay ns, transition ns, energy drawn from VDD pJ)}."""
    vdd = bench.corner.vdd
    seq, pre = bench.start(arc.steps)
    t0 = pre + T0
    lines = bench.header(inputs, y0=arc.y_before) + CONTROL
    p = arc.pin.lower()
    final = dict(arc.others, **{arc.pin: 1 if arc.in_edge == "rise" else 0})
    lo, mid, hi = SLEW_LO * vdd, DELAY_TH * vdd, SLEW_HI * vdd
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            pts, t50, t_end = stimulus(inputs, seq, final, t0, s, vdd, shape)
            tstop = t_end + settle_time(c)
            for q in inputs:
                pts[q].append((tstop + 1.0, pts[q][-1][1]))
                lines.append(f"alter @v{q.lower()}[pwl] = {pwl(pts[q])}")
            lines += [f"alter CL {c}p", _tran(TSTEP_PER_SLEW * s, tstop),
                      f"meas tran y0 find v(y) at={t0 - T0 / 2:.6g}n",
                      f"meas tran d trig v({p}) val={mid} {arc.in_edge}=1 td={t0 - 0.001}n "
                      f"targ v(y) val={mid} {arc.out_edge}=1 td={t0 - 0.001}n",
                      (f"meas tran tr trig v(y) val={lo} rise=1 td={t0 - 0.001}n targ v(y) val={hi} rise=1 "
                       f"td={t0 - 0.001}n") if arc.out_edge == "rise" else
                      (f"meas tran tr trig v(y) val={hi} fall=1 td={t0 - 0.001}n targ v(y) val={lo} fall=1 "
                       f"td={t0 - 0.001}n"),
                      f"meas tran q integ i(vvdd) from={t0}n to={tstop}n",
                      f"echo \"RES {i} {j} $&d $&tr $&q $&y0\""]
    lines.append(".endc")
    out = {}
    for i, j, d, tr, q, y0 in bench.run(f"arc_{arc.state_key}", lines):
        _start_check(bench, arc.y_before, y0, f"arc {arc.key}")
        out[(int(i), int(j))] = (float(d) * 1e9, float(tr) * 1e9, -float(q) * 1e12 * vdd)
    return out


# Delay matching: the load indices (of the cell's load axis) at which each
# pin's capacitance is measured, with each of the drive resistances below,
# and averaged (the Liberty's *_capacitance_range spans them all: the middle
# load alone moved a range's end by up to 13%, a mean by 3.5%).
CAP_LOAD_INDEX = (0, 2, 4)
CAP_DRIVES = (1, 2, 4, 8)


@lru_cache(maxsize=None)
def cap_resistances():
    """The capacitance is the one the kit's own inverters (drives CAP_DRIVES)
    see when they drive the pin: each as the step-and-resistor driver with
    its delay: R = (slope of its 50% delay against load) / ln 2, from the
    kit's typical Liberty (mean of rise and fall, at its second slew)."""
    from . import libread
    text = open(kit_liberty("typ")).read()
    out = []
    for k in CAP_DRIVES:
        r = libread.output_resistance(text, f"sg13g2_inv_{k}")
        out.append((r["rise"] + r["fall"]) / 2 / math.log(2) * 1e3)       # ns/pF = kOhm -> Ohm
    return tuple(out)


CAP_STEP = 1.0      # ns between sequence steps where the pin is behind a resistor


# Where a pin is not the one measured, its source drives it through this
# (a short beside the cell's input resistance).
R_SHORT = 1e-3


def capacitances(bench, inputs, arcs, loads):
    """[[C pF] per (R, load)] of each arc's pin for its edge, every arc in one
    deck (restart() between them): the pin, driven by a step through R,
    crosses 50% at t50 after the step; a plain capacitor C would do so at
    R C ln 2.  A run stops once the pin is well past its crossing (3 R x
    10 fF after the step, a pin of 43 fF crosses 50% by then; a pin that
    has not is an error): what Y does later cannot move t50."""
    vdd = bench.corner.vdd
    rs = cap_resistances()
    points = [(r, loads[j]) for r in rs for j in CAP_LOAD_INDEX]
    lines = bench.header(inputs, series_r={p: R_SHORT for p in inputs}, y0=arcs[0].y_before,
                         restartable=True) + CONTROL
    starts = []      # each arc's step time, ns
    for k, arc in enumerate(arcs):
        seq, pre = bench.start(arc.steps)
        t0 = pre / STEP * CAP_STEP + T0 if pre else T0
        starts.append(t0)
        p = arc.pin.lower()
        final = dict(arc.others, **{arc.pin: 1 if arc.in_edge == "rise" else 0})
        lines += bench.restart(arc.y_before) if k else []
        # the pin measured before this one is shorted again
        lines += [f"alter R{q.lower()} {R_SHORT:g}" for q in inputs if q != arc.pin]
        for n, (r, c) in enumerate(points):
            pts, _, t_end = stimulus(inputs, seq, final, t0, None, vdd, None, step=CAP_STEP)
            tstop = t_end + 3 * r * 10e-15 * 1e9
            for q in inputs:
                pts[q].append((tstop + 1.0, pts[q][-1][1]))
                lines.append(f"alter @v{q.lower()}[pwl] = {pwl(pts[q])}")
            lines += [f"alter R{p} {r:g}", f"alter CL {c}p", _tran(0.001, tstop),
                      f"meas tran y0 find v(y) at={t0 - T0 / 2:.6g}n",
                      f"meas tran t50 when v({p})={DELAY_TH * vdd} {arc.in_edge}=1 td={t0 - 0.01}n",
                      f"echo \"RES {k} {n} $&t50 $&y0\""]
    lines.append(".endc")
    out = [[None] * len(points) for _ in arcs]
    for k, n, t, y0 in bench.run("caps", lines):
        k, n = int(k), int(n)
        _start_check(bench, arcs[k].y_before, y0, f"capacitance {arcs[k].key}")
        r, _ = points[n]
        out[k][n] = (float(t) - (starts[k] + 0.0005) * 1e-9) / (r * math.log(2)) * 1e12
    if any(v is None for vals in out for v in vals):
        raise LinkMullerError(f"{bench.cell}: a capacitance run gave no value; see caps.log")
    return out


def stable_states(cell):
    """[(vector, y, path)] for every stable state the inputs can reach."""
    states = []
    for vals in itertools.product((0, 1), repeat=len(cell.inputs)):
        v = dict(zip(cell.inputs, vals))
        for y in (0, 1):
            if cell.next_state(v, y) == y:
                path = _path_to(cell, v, y)
                if path:
                    states.append((v, y, path))
    return states


# Leakage is read LEAK_AFTER ns after a DC start with Y held at its value:
# that operating point already has every stack node settled through leakage
# (a start from a sequence of input steps needed 2 us of holding for that).
LEAK_AFTER = (10.0, 20.0)
LEAK_HOLD = 2000.0


def leakage(bench, inputs, states):
    """Leakage power (pW) in each stable state: {(vector, y): pW}, the power
    that VDD and the input sources together deliver (an input held high
    feeds its nmos gates' tunnelling current, as the kit counts it).  Each
    state is a copy of the cell in one deck, its own supply and inputs, and
    its Y started at the held value: LEAK_AFTER ns later every stack node is
    at its DC level.  A cell brought to its states by input sequences
    (Bench.start) is held LEAK_HOLD ns instead, for those nodes to settle
    through leakage."""
    vdd = bench.corner.vdd
    c = bench.corner
    lines = [f"* link-muller leakage: {bench.cell} at {c.name}", f".lib cornerMOSlv.lib {c.section}",
             f".include {bench.netlist}", f".temp {c.temp:g}", f".option {SOLVER} reltol=1e-6", "VVSS vss 0 0"]
    measures, t2 = [], 0.0
    plans = [(k, v, y, *bench.start(path)) for k, (v, y, path) in enumerate(states)]
    for k, v, y, seq, pre in plans:
        t2 = max(t2, pre + (LEAK_AFTER[1] if bench.ic_start else LEAK_HOLD))
    t1 = t2 - (LEAK_AFTER[1] - LEAK_AFTER[0] if bench.ic_start else 100.0)
    for k, v, y, seq, pre in plans:
        conn = " ".join(f"y{k}" if p == bench.output else ("vss" if p == "VSS" else f"vdd{k}" if p == "VDD"
                        else f"{p.lower()}{k}") for p in bench.ports)
        pts, _, _ = stimulus(inputs, seq, seq[-1], pre, 0, vdd, None)
        lines += [f"VVDD{k} vdd{k} 0 {vdd:g}"]
        lines += [f"V{q.lower()}{k} {q.lower()}{k} 0 PWL(" + " ".join(f"{t:.6g}n {x:.6g}" for t, x in
                  pts[q] + [(t2 + 1, pts[q][-1][1])]) + ")" for q in inputs]
        lines += [f"X{k} {conn} {bench.cell}", f"CL{k} y{k} 0 1f"]
        if bench.ic_start:
            lines.append(f".ic v(y{k})={vdd * y:g}")
        terms = [f"{vdd:g} * i(vvdd{k})"] + [f"{vdd * v[q]:g} * i(v{q.lower()}{k})" for q in inputs if v[q]]
        measures += [f"let p{k} = {' + '.join(terms)}", f"meas tran pw{k} avg p{k} from={t1}n to={t2}n",
                     f"meas tran vy{k} find v(y{k}) at={t2}n", f"echo \"RES {k} $&pw{k} $&vy{k}\""]
    lines += CONTROL + [f"tran 0.1n {t2}n 0 {1 if bench.ic_start else 10}n"] + measures + [".endc"]
    out = {}
    for k, pw, vy in bench.run("leakage", lines):
        v, y, _ = states[int(k)]
        if (float(vy) > vdd / 2) != bool(y):
            raise LinkMullerError(f"{bench.cell}: state {v} Y={y} not held")
        out[(_vec_key(v), y)] = -float(pw) * 1e12
    return out


@dataclass
class Passive:
    """An input that toggles without moving the output: pin, the other
    inputs, the held Y, and the way into that state."""
    pin: str
    others: dict
    y: int
    steps: list

    @property
    def when(self):
        return dict(self.others, Y=self.y)

    @property
    def key(self):
        return f"{self.pin}_" + "".join(f"{k}{v}" for k, v in sorted(self.others.items())) + f"_Y{self.y}"


def passive(cell):
    """Every (pin, other inputs, Y) in which the pin may rise and fall while Y
    holds: the input edges whose energy no output arc accounts for."""
    found = []
    for p in cell.inputs:
        rest = [q for q in cell.inputs if q != p]
        for vals in itertools.product((0, 1), repeat=len(rest)):
            others = dict(zip(rest, vals))
            for y in (0, 1):
                lo, hi = dict(others, **{p: 0}), dict(others, **{p: 1})
                if cell.next_state(lo, y) == y and cell.next_state(hi, y) == y:
                    steps = _path_to(cell, lo, y) or None
                    if steps:
                        found.append(Passive(p, others, y, steps))
    return found


def passive_edges(cell, pas):
    """[Arc] of pas.pin rising and falling in the passive state (out_edge
    None: Y holds), each with a way to reach its start: the pin's
    capacitance there."""
    found = []
    for a, edge in ((0, "rise"), (1, "fall")):
        steps = _path_to(cell, dict(pas.others, **{pas.pin: a}), pas.y)
        if steps:
            found.append(Arc(pas.pin, edge, None, pas.others, steps, pas.y))
    return found


PASSIVE_GAP = 1.0   # ns from one passive edge to the next


def passive_energies(bench, inputs, passives, slews, shape):
    """[{i: (rise pJ, fall pJ)}] drawn from VDD when each pas.pin rises, then
    falls, at input slew i, the output held: one deck, one run per passive
    state (restart() between them), the pairs of edges one slew after the
    other (the state comes back after each pair).  A first pair, not
    measured, charges the stack nodes that the DC start leaves floating
    (once only: at the first slew that charge was 5-50x a pair's energy)."""
    vdd = bench.corner.vdd
    lines = bench.header(inputs, y0=passives[0].y, restartable=True) + CONTROL
    for k, pas in enumerate(passives):
        p = pas.pin
        lines += bench.restart(pas.y) if k else []
        seq, pre = bench.start(pas.steps)
        pts, _, _ = stimulus(inputs, seq, seq[-1], pre, 0, vdd, None)
        t, windows = pre + T0, []
        for i, s in [(None, slews[0])] + list(enumerate(slews)):
            up, _, t1 = edge_points(shape, "rise", t, s, 0.0, vdd)
            t1 += PASSIVE_GAP
            dn, _, t2 = edge_points(shape, "fall", t1, s, vdd, 0.0)
            t2 += PASSIVE_GAP
            pts[p] += up + dn
            if i is not None:
                windows.append((t, t1, t2))
            t = t2
        for q in inputs:
            pts[q].append((t + 1.0, pts[q][-1][1]))
            lines.append(f"alter @v{q.lower()}[pwl] = {pwl(pts[q])}")
        lines += [_tran(TSTEP_PER_SLEW * min(slews), t),
                  f"meas tran ymin min v(y) from={pre + T0 / 2}n to={t}n",
                  f"meas tran ymax max v(y) from={pre + T0 / 2}n to={t}n"]
        for i, (a, b, c) in enumerate(windows):
            lines += [f"meas tran qr{i} integ i(vvdd) from={a}n to={b}n",
                      f"meas tran qf{i} integ i(vvdd) from={b}n to={c}n",
                      f"echo \"RES {k} {i} $&qr{i} $&qf{i} $&ymin $&ymax\""]
    lines.append(".endc")
    out = [{} for _ in passives]
    for k, i, qr, qf, ymin, ymax in bench.run("passive", lines):
        pas = passives[int(k)]
        held = (float(ymin) > vdd / 2) if pas.y else (float(ymax) < vdd / 2)
        if not held:
            raise LinkMullerError(f"{bench.cell} {pas.key}: Y did not hold through the passive edges")
        out[int(k)][int(i)] = (-float(qr) * 1e12 * vdd, -float(qf) * 1e12 * vdd)
    return out
