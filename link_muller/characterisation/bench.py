"""Our ngspice harness for state-holding cells.

For each timing arc the bench first drives the cell into the state the arc
needs (from an input vector whose output is forced, through single-input
steps), then moves the related input with the table's slew and measures, on
the extracted netlist with its parasitic capacitance:
  delay (50%-50%), output transition (20%-80%, as the kit's slew thresholds),
  internal energy (supply energy less C*V^2 charged into the load on a rise),
  input pin charge (capacitance).
All points of one arc run in one ngspice process (an unrolled .control loop
of alter/tran/meas); arcs and corners run in parallel processes.
"""
import itertools
import os
import re
import shutil
import subprocess
from collections import deque
from dataclasses import dataclass
from functools import lru_cache

from ..errors import LinkMullerError
from ..technology import kit_file

SLEW_LO, SLEW_HI = 0.2, 0.8      # kit: slew_lower/upper_threshold_pct 20/80
DELAY_TH = 0.5                   # kit: input/output_threshold_pct 50
TSTEP_PER_SLEW = 0.1             # tran print step (and so the largest step) per slew
# The largest step never below 10 ps: at the fastest slews a step of a tenth of
# the slew held ngspice to thousands of steps over the settled tail; the error
# introduced (<2.2% on a few light-load transitions) is below the 3.5% between
# that setting and half of it, and the bench still meets the kit (calibrate.py).
TMAX_FLOOR = 0.01
STEP = 0.2                       # ns between preconditioning steps
EDGE = 0.02                      # ns, preconditioning edges


@dataclass(frozen=True)
class Corner:
    name: str
    section: str        # cornerMOSlv.lib section
    vdd: float
    temp: float
    tag: str            # as in the kit's Liberty file names


CORNERS = {
    "typ": Corner("typ", "mos_tt", 1.20, 25, "typ_1p20V_25C"),
    "slow": Corner("slow", "mos_ss", 1.08, 125, "slow_1p08V_125C"),
    "fast": Corner("fast", "mos_ff", 1.32, -40, "fast_1p32V_m40C"),
}


def kit_liberty(corner):
    return kit_file("libs.ref", "sg13g2_stdcell", "lib", f"sg13g2_stdcell_{CORNERS[corner].tag}.lib")


@lru_cache(maxsize=1)
def kit_indices():
    """The kit's NLDM axes (input slew ns, load pF) from its delay template."""
    text = open(kit_liberty("typ")).read()
    m = re.search(r"lu_table_template\s*\(\s*TIMING_DELAY_7x7ds1\s*\)\s*\{(.*?)\}", text, re.S)
    if not m:
        raise LinkMullerError("the kit's Liberty has no TIMING_DELAY_7x7ds1 template")
    idx = re.findall(r'index_\d\s*\(\s*"([^"]+)"', m.group(1))
    slews = [float(v) for v in idx[0].split(",")]
    loads = [float(v) for v in idx[1].split(",")]
    return slews, loads


@lru_cache(maxsize=1)
def kit_constraint_indices():
    """Transition axis of the kit's constraint template; we characterise its two
    ends (recovery/removal cost a bisection per point, and the kit's own tables
    are close to linear between them)."""
    text = open(kit_liberty("typ")).read()
    m = re.search(r"lu_table_template\s*\(\s*CONSTRAINT_4x4\s*\)\s*\{(.*?)\}", text, re.S)
    if not m:
        raise LinkMullerError("the kit's Liberty has no CONSTRAINT_4x4 template")
    idx = [float(v) for v in re.findall(r'index_1\s*\(\s*"([^"]+)"', m.group(1))[0].split(",")]
    return [idx[0], idx[-1]]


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


def _vec_key(v):
    return tuple(sorted(v.items()))


def arcs(cell):
    """Every (input edge -> output edge) the cell's next-state function allows,
    each with a way to reach its starting state."""
    found = {}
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
                    key = (p, edge)
                    if key in found:
                        continue
                    steps = _path_to(cell, before, y)
                    if steps is None:
                        continue
                    found[key] = Arc(p, edge, "rise" if y2 else "fall", others, steps, y)
    return [found[k] for k in sorted(found)]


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


def linear_shape():
    """A plain ramp with the same 20-80% time (what a naive bench uses)."""
    half = 0.5 / (SLEW_HI - SLEW_LO)
    return {"rise": [(-half, 0.0), (half, 1.0)], "fall": [(-half, 0.0), (half, 1.0)]}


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
    """An ngspice run folder for one cell at one corner."""

    def __init__(self, run_dir, corner, netlist, cell_name, ports):
        self.dir = run_dir
        self.corner = CORNERS[corner]
        self.netlist = os.path.abspath(netlist)
        self.cell = cell_name
        self.ports = ports
        install_spiceinit(run_dir)

    def header(self, inputs):
        c = self.corner
        conn = " ".join(p.lower() for p in self.ports)
        lines = [f"* link-muller bench: {self.cell} at {c.name}",
                 f".lib cornerMOSlv.lib {c.section}",
                 f".include {self.netlist}",
                 f".temp {c.temp}",
                 ".option method=gear reltol=1e-4",
                 f"VVDD vdd 0 {c.vdd}",
                 "VVSS vss 0 0"]
        for p in inputs:
            lines.append(f"V{p.lower()} {p.lower()} 0 PWL(0 0 1 0)")
        lines += [f"XDUT {conn} {self.cell}", "CL y 0 1f"]
        return lines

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


def stimulus(inputs, steps, final, t0, slew, vdd, shape):
    """PWL points per input: the preconditioning steps, then `final` from t0 with
    a shaped edge of 20-80% `slew` ns.  Returns (points, t50 of that edge, its end)."""
    pts = {p: [(0.0, vdd * steps[0][p])] for p in inputs}
    t = 0.0
    for v_prev, v in zip(steps, steps[1:]):
        t += STEP
        for p in inputs:
            if v[p] != v_prev[p]:
                pts[p] += [(t, vdd * v_prev[p]), (t + EDGE, vdd * v[p])]
    last = steps[-1]
    t50, t_end = t0, t0
    for p in inputs:
        if final[p] != last[p]:
            edge = "rise" if final[p] else "fall"
            e, t50, t_end = edge_points(shape, edge, t0, slew, vdd * last[p], vdd * final[p])
            pts[p] += e
    return pts, t50, t_end


def characterise_arc(bench, inputs, arc, slews, loads, shape):
    """Return {(i, j): (delay, transition, energy, input_charge)} in ns, ns, pJ, pC."""
    vdd = bench.corner.vdd
    t0 = STEP * len(arc.steps) + 0.3
    lines = bench.header(inputs) + CONTROL
    p = arc.pin.lower()
    final = dict(arc.others, **{arc.pin: 1 if arc.in_edge == "rise" else 0})
    lo, mid, hi = SLEW_LO * vdd, DELAY_TH * vdd, SLEW_HI * vdd
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            pts, t50, t_end = stimulus(inputs, arc.steps, final, t0, s, vdd, shape)
            tstop = t_end + settle_time(c)
            for q in inputs:
                pts[q].append((tstop + 1.0, pts[q][-1][1]))
                lines.append(f"alter @v{q.lower()}[pwl] = {pwl(pts[q])}")
            lines += [f"alter CL {c}p",
                      f"tran {TSTEP_PER_SLEW * s:.6g}n {tstop:.6g}n 0 {max(TSTEP_PER_SLEW * s, TMAX_FLOOR):.6g}n",
                      f"meas tran d trig v({p}) val={mid} {arc.in_edge}=1 td={t0 - 0.001}n "
                      f"targ v(y) val={mid} {arc.out_edge}=1 td={t0 - 0.001}n",
                      (f"meas tran tr trig v(y) val={lo} rise=1 td={t0 - 0.001}n targ v(y) val={hi} rise=1 "
                       f"td={t0 - 0.001}n") if arc.out_edge == "rise" else
                      (f"meas tran tr trig v(y) val={hi} fall=1 td={t0 - 0.001}n targ v(y) val={lo} fall=1 "
                       f"td={t0 - 0.001}n"),
                      f"meas tran q integ i(vvdd) from={t0}n to={tstop}n",
                      f"meas tran qin integ i(v{p}) from={t0}n to={tstop}n",
                      f"echo \"RES {i} {j} $&d $&tr $&q $&qin\""]
    lines.append(".endc")
    out = {}
    for i, j, d, tr, q, qin in bench.run(f"arc_{arc.key}", lines):
        i, j = int(i), int(j)
        c = loads[j]
        e = -float(q) * 1e12 * vdd                       # pJ drawn from VDD
        if arc.out_edge == "rise":
            e -= c * vdd * vdd                            # less what the load stores and returns
        out[(i, j)] = (float(d) * 1e9, float(tr) * 1e9, e, abs(float(qin)) * 1e12)
    return out


# Held states settle through leakage: series-stack nodes took far longer than
# 20 ns (currents of the wrong sign, up to 1.8 nA, were read there).  Hold 2 us
# with steps up to 10 ns and average over the last 100 ns.
LEAK_HOLD = 2000.0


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


def leakage(bench, inputs, states):
    """Leakage power (pW) in each stable state: {(vector, y): pW}."""
    vdd = bench.corner.vdd
    lines = bench.header(inputs) + CONTROL + ["alter CL 1f"]
    for k, (v, y, path) in enumerate(states):
        t0 = STEP * len(path) + 0.5
        pts, _, _ = stimulus(inputs, path, path[-1], t0, EDGE, vdd, None)
        for q in inputs:
            pts[q].append((t0 + 50, pts[q][-1][1]))
            lines.append(f"alter @v{q.lower()}[pwl] = {pwl(pts[q])}")
        lines += [f"tran 0.01n {t0 + LEAK_HOLD}n 0 10n",
                  f"meas tran i avg i(vvdd) from={t0 + LEAK_HOLD - 100}n to={t0 + LEAK_HOLD}n",
                  f"meas tran vy find v(y) at={t0 + LEAK_HOLD - 1}n",
                  f"echo \"RES {k} $&i $&vy\""]
    lines.append(".endc")
    out = {}
    for k, i, vy in bench.run("leakage", lines):
        v, y, _ = states[int(k)]
        if (float(vy) > vdd / 2) != bool(y):
            raise LinkMullerError(f"{bench.cell}: state {v} Y={y} not held in simulation")
        out[(_vec_key(v), y)] = abs(float(i)) * vdd * 1e12
    return out
