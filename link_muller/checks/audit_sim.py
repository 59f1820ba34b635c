"""The audit's own ngspice bench, written apart from the characteriser's
(characterisation/): it shares only the kit's files, the corner list and
the extraction command.

Every input of the cell under test is driven as in a real design: an ideal
ramp into a Magic-extracted kit inverter (sg13g2_inv_1 ... _16) whose output,
loaded by a capacitor, is the pin; inverter and capacitor are chosen per
corner so that the pin's 20-80% edge has the slew a table point asks for
(calibrate()).  A 0 V source in series with each pin measures the current
the cell draws through it.  States are reached by walking the inputs, one at
a time, from a vector that forces the output (no initial condition).  Many
copies of the cell, each with its own drivers, load and supply, run side by
side in one transient; the waveforms come back through ngspice's binary raw
file, read here, and every figure (crossings, slews, energies) is taken from
them by this module.  Time steps: ngspice's default trapezoidal rule, whose
steps keep charge (so the supply energy adds up exactly over a step) at a
tight reltol."""
import array
import itertools
import os
import re
import shutil
import subprocess
from collections import deque
from dataclasses import dataclass, field

from .. import corners as C
from ..characterisation import extract
from ..errors import LinkMullerError
from ..technology import kit_file

DRIVERS = (1, 2, 4, 8, 16)             # the kit's inverters that drive the pins
RAMP = 0.02                            # ns: the ideal ramp into a driver
PIN_STANDIN = 0.004                    # pF on a driver while it is calibrated (a pin's order)
CD_GRID = {1: (0, .002, .005, .01, .02, .05, .1, .2, .4, .7, 1.0, 1.5, 2.2),
           **{k: (0, .002, .005, .01, .02, .04) for k in DRIVERS[1:]}}    # pF
BARE = (1, 4)                          # drivers also calibrated into plain capacitors alone
BARE_CAPS = tuple(k * 0.001 for k in range(11))   # pF: 0 to 10 fF, a pin's range
RELTOL = 1e-4
TRTOL = 1                              # a seventh of ngspice's default truncation error
TMAX = 0.5                             # ns, the largest step: the truncation error sets the rest
CAL_FALL = 20.0                        # ns: the drivers rise at 0.1 ns, fall here (all settled)
CAL_TMAX = 0.1


def kit_inverter(k):
    """The subcircuit name of a driver: the kit's sg13g2_inv_<k>, renamed in
    our extraction so that it never meets the kit's own netlist of that
    inverter (the kit cells' calibration reads both)."""
    return f"drv_inv_{k}"


def driver_netlists(work):
    """{drive: extracted netlist} of the kit's inverters (Magic, from the kit's GDS)."""
    gds = kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
    out = {}
    for k in DRIVERS:
        d = os.path.abspath(os.path.join(work, "drivers"))
        path = os.path.join(d, f"{kit_inverter(k)}.spice")
        if not os.path.exists(path):
            spice = extract.magic(gds, f"sg13g2_inv_{k}", d)
            text = re.sub(rf"\bsg13g2_inv_{k}\b", kit_inverter(k), open(spice).read())
            with open(path + ".tmp", "w") as f:
                f.write(text)
            os.replace(path + ".tmp", path)
        out[k] = path
    return out


def subckt_ports(netlist, name):
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", open(netlist).read(), re.M | re.I)
    if not m:
        raise LinkMullerError(f"audit: no .subckt {name} in {netlist}")
    return m.group(1).split()


# --- reading ngspice's binary raw file ------------------------------------

def read_raw(path):
    """{vector name (lower case): [values]} of a real transient's raw file."""
    data = open(path, "rb").read()
    head_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    head = data[:head_end].decode()
    nvar = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
    npts = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", head.split("Variables:")[-1].split("Binary:")[0], re.M)
    if len(names) != nvar:
        raise LinkMullerError(f"audit: cannot read the variables of {path}")
    vals = array.array("d")
    vals.frombytes(data[head_end:head_end + 8 * nvar * npts])
    return {n.lower(): vals[k::nvar].tolist() for k, n in enumerate(names)}


def crossing(t, v, level, rising, after=0.0, before=None):
    """The first time in (after, before) where v crosses level upwards
    (rising) or downwards, linearly interpolated; None if it does not."""
    for k in range(1, len(t)):
        if t[k] <= after:
            continue
        if before is not None and t[k - 1] >= before:
            return None
        a, b = v[k - 1], v[k]
        if (a < level <= b) if rising else (a > level >= b):
            return t[k - 1] + (level - a) / (b - a) * (t[k] - t[k - 1])
    return None


def value_at(t, v, x):
    for k in range(1, len(t)):
        if t[k] >= x:
            return v[k - 1] + (v[k] - v[k - 1]) * (x - t[k - 1]) / (t[k] - t[k - 1])
    return v[-1]


def integral(t, y, t1, t2):
    """The trapezoidal integral of y from t1 to t2 (the rule ngspice's steps
    follow, so a capacitor's charge adds up exactly)."""
    s = 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], t1), min(t[k], t2)
        if b <= a:
            continue
        ya, yb = (value_at(t[k - 1:k + 1], y[k - 1:k + 1], x) for x in (a, b))
        s += (ya + yb) / 2 * (b - a)
    return s


def extreme(t, v, t1, t2, hi=True):
    vals = [x for tt, x in zip(t, v) if t1 <= tt <= t2]
    return (max if hi else min)(vals) if vals else None


def excursion(t, y, t1, t2, high, vdd):
    """How far Y strays (V) between t1 and t2 from the rail it should hold:
    VDD less its lowest sample when it holds high, its highest when low."""
    v = extreme(t, y, t1, t2, hi=not high)
    if v is None:
        raise LinkMullerError(f"no sample of Y between {t1:g} and {t2:g} ns")
    return vdd - v if high else v


# --- walking into a state -------------------------------------------------

def forcing_vectors(inputs, next_state):
    """Input vectors that set the output whatever it was."""
    out = []
    for vals in itertools.product((0, 1), repeat=len(inputs)):
        v = dict(zip(inputs, vals))
        if next_state(v, 0) == next_state(v, 1):
            out.append((v, next_state(v, 0)))
    return out


def walk(inputs, next_state, target, y_target, frozen=()):
    """The shortest list of input vectors, one input changing at a time,
    from a forcing vector to (target, y_target), the `frozen` inputs at
    their target values throughout; None if unreachable."""
    key = lambda v, y: (tuple(v[p] for p in inputs), y)
    queue = deque((v, y, [v]) for v, y in forcing_vectors(inputs, next_state)
                  if all(v[p] == target[p] for p in frozen))
    seen = set()
    while queue:
        v, y, path = queue.popleft()
        if key(v, y) == key(target, y_target):
            return path
        if key(v, y) in seen:
            continue
        seen.add(key(v, y))
        for p in inputs:
            if p in frozen:
                continue
            w = dict(v, **{p: 1 - v[p]})
            queue.append((w, next_state(w, y), path + [w]))
    return None


def reachable(inputs, next_state):
    """Every (vector, y) a walk reaches."""
    out = []
    for vals in itertools.product((0, 1), repeat=len(inputs)):
        v = dict(zip(inputs, vals))
        for y in (0, 1):
            if next_state(v, y) == y and walk(inputs, next_state, v, y):
                out.append((v, y))
    return out


# --- drivers ---------------------------------------------------------------

@dataclass
class Drive:
    """How a pin is driven: the kit inverter's drive and its load capacitor."""
    k: int
    cd: float       # pF
    slew: dict      # 'rise'|'fall' -> 20-80% slew at the pin (ns), as calibrated
    delay: dict     # 'rise'|'fall' -> ns from the start of the ideal ramp to the pin's 50%


@dataclass
class Calibration:
    corner: str
    points: dict    # (k, cd) -> {edge: (slew, delay)}

    def drive(self, slew, edge):
        """The drive whose `edge` at the pin comes closest to `slew`: the
        weakest inverter that can make an edge that fast, its capacitor
        interpolated between the calibrated ones."""
        for k in DRIVERS:
            grid = [(cd, self.points[(k, cd)][edge]) for cd in CD_GRID[k]]
            if grid[0][1][0] > slew and k != DRIVERS[-1]:
                continue
            if grid[0][1][0] >= slew:
                return self._at(k, grid[0][0])
            for (c0, (s0, _)), (c1, (s1, _)) in zip(grid, grid[1:]):
                if s0 <= slew <= s1:
                    return self._at(k, c0 + (slew - s0) / (s1 - s0) * (c1 - c0))
            if k == DRIVERS[0]:
                raise LinkMullerError(f"audit: no driver makes a {slew} ns edge")
        raise LinkMullerError(f"audit: no driver makes a {slew} ns edge")

    def bare(self, k):
        """Inverter k with no capacitor of its own (placed as if its load were the stand-in pin)."""
        return self._at(k, 0)

    def cap_for_delay(self, k, edge, delay):
        """The plain capacitor (pF) into which bare inverter k makes its `edge`
        50% crossing `delay` ns after its ramp starts (linear between the
        calibrated capacitors, and beyond the last two)."""
        pts = [(c, self.points[("bare", k, c)][edge][1]) for c in BARE_CAPS]
        for (c0, d0), (c1, d1) in zip(pts, pts[1:]):
            if delay <= d1 or (c1, d1) == pts[-1]:
                return c0 + (delay - d0) / (d1 - d0) * (c1 - c0)

    def _at(self, k, cd):
        grid = CD_GRID[k]
        out = {}
        for edge in ("rise", "fall"):
            pts = [(c, self.points[(k, c)][edge]) for c in grid]
            for (c0, (s0, d0)), (c1, (s1, d1)) in zip(pts, pts[1:]):
                if c0 <= cd <= c1:
                    u = (cd - c0) / (c1 - c0)
                    out[edge] = (s0 + u * (s1 - s0), d0 + u * (d1 - d0))
                    break
            else:
                out[edge] = pts[0][1]
        return Drive(k, cd, {e: v[0] for e, v in out.items()}, {e: v[1] for e, v in out.items()})


# --- decks -----------------------------------------------------------------

@dataclass
class Copy:
    """One copy of a cell in a deck: its input vector at t=0 and the logic
    events after it [(t50 at the pin ns, pin, value)], a drive per input, the
    load on the output (pF) and a tag."""
    tag: str
    cell: str
    netlist: str
    vector: dict
    events: list
    drives: dict
    load: float
    output: str = "Y"
    envelope: dict = field(default_factory=dict)   # pin -> (drive of its fall, drive of its rise)


def _pwl(copy, pin, vdd):
    """The ideal source before the pin's driver (an inverter: the source is
    the pin's complement), with each ramp started so that the pin crosses
    50% at the event's time.  A ramp that starts before the last one ends
    turns back where the two meet (a pulse too narrow to reach the rail)."""
    level = lambda x: vdd * (1 - x)
    v = copy.vector[pin]
    pts = [(0.0, level(v))]
    d = copy.drives[pin]
    for t50, p, val in sorted(copy.events, key=lambda e: e[0]):
        if p != pin or val == v:
            continue
        start = t50 - d.delay["rise" if val else "fall"]
        if start <= pts[0][0] + 1e-6:
            raise LinkMullerError(f"audit: {copy.tag}: pin {pin} starts before t=0")
        last_start, last_level = pts[-2] if len(pts) > 1 else (None, None)
        if len(pts) > 1 and start < pts[-1][0]:
            # the last ramp ran from last_level at last_start; meet it half way
            if start <= last_start:
                raise LinkMullerError(f"audit: {copy.tag}: pin {pin} edges out of order")
            apex = (last_start + start + RAMP) / 2
            frac = (apex - last_start) / RAMP
            pts[-1] = (apex, last_level + (pts[-1][1] - last_level) * frac)
            pts.append((start + RAMP, level(val)))
        else:
            pts += [(start, level(v)), (start + RAMP, level(val))]
        v = val
    return " ".join(f"{t:.6g}n {x:.6g}" for t, x in pts)


def _inv(drivers, k, nodes):
    """A kit inverter instance, its nodes given by port name (Magic orders
    the ports of each cell its own way)."""
    return " ".join(nodes[p.upper()] for p in subckt_ports(drivers[k], kit_inverter(k))) + f" {kit_inverter(k)}"


def deck(copies, corner, drivers, tstop, title, tmax=TMAX, method="trap", loose=False):
    c = C.LIBERTY[corner]
    netlists = sorted({cp.netlist for cp in copies})
    L = [f"* link-muller audit: {title} at {corner}", f".lib cornerMOSlv.lib {c.section}"]
    L += [f".include {n}" for n in netlists] + [f".include {drivers[k]}" for k in DRIVERS]
    # loose: ngspice's default tolerances, where only the end state is read
    tol = "" if loose else f" reltol={RELTOL:g} trtol={TRTOL:g}"
    L += [f".temp {c.temp:g}", f".option{tol} method={method}", f"VDRV vdrv 0 {c.vdd:g}"]
    saves = []
    for n, cp in enumerate(copies):
        ports = subckt_ports(cp.netlist, cp.cell)
        node = lambda p: "0" if p.upper() == "VSS" else f"vdd{n}" if p.upper() == "VDD" else \
            f"y{n}" if p == cp.output else f"{p.lower()}{n}"
        L += [f"VD{n} vdd{n} 0 {c.vdd:g}", f"XC{n} {' '.join(node(p) for p in ports)} {cp.cell}",
              f"CL{n} y{n} 0 {cp.load:.6g}p"]
        saves += [f"v(y{n})", f"i(vd{n})"]
        for pin, (df, dr) in sorted(cp.envelope.items()):
            # a low pulse as the higher of two whole edges, each a kit
            # inverter's: its width is the distance of their 50% points,
            # down to pulses too narrow to reach the rail
            q = pin.lower()
            (t_f,) = [t for t, p, val in cp.events if p == pin and val == 0]
            (t_r,) = [t for t, p, val in cp.events if p == pin and val == 1]
            for tag, d, t50, lv in (("f", df, t_f, (0, 1)), ("r", dr, t_r, (1, 0))):
                start = t50 - d.delay["fall" if tag == "f" else "rise"]
                L += [f"VS{tag}_{q}{n} s{tag}_{q}{n} 0 PWL(0 {c.vdd * lv[0]:g} {start:.6g}n {c.vdd * lv[0]:g} "
                      f"{start + RAMP:.6g}n {c.vdd * lv[1]:g})",
                      f"XV{tag}_{q}{n} " + _inv(drivers, d.k, {"A": f"s{tag}_{q}{n}", "Y": f"{tag}_{q}{n}",
                                                              "VDD": "vdrv", "VSS": "0"}),
                      f"CD{tag}_{q}{n} {tag}_{q}{n} 0 {d.cd + PIN_STANDIN:.6g}p"]
                saves.append(f"v({tag}_{q}{n})")
            L.append(f"B_{q}{n} {q}{n} 0 V = max(v(f_{q}{n}), v(r_{q}{n}))")
            saves.append(f"v({q}{n})")
        for pin, d in sorted(cp.drives.items()):
            if pin in cp.envelope:
                continue
            q = pin.lower()
            inv = {"A": f"s_{q}{n}", "Y": f"d_{q}{n}", "VDD": "vdrv", "VSS": "0"}
            L += [f"VS_{q}{n} s_{q}{n} 0 PWL({_pwl(cp, pin, c.vdd)})",
                  f"XV_{q}{n} {_inv(drivers, d.k, inv)}",
                  f"CD_{q}{n} d_{q}{n} 0 {d.cd:.6g}p", f"VM_{q}{n} d_{q}{n} {q}{n} 0"]
            saves += [f"v({q}{n})", f"i(vm_{q}{n})"]
    L += [".control", "set noaskquit", "set num_threads=1", f"tran 1p {tstop:.6g}n 0 {tmax:g}n",
          f"write {title}.raw " + " ".join(saves), ".endc", ".end"]
    return "\n".join(L) + "\n"


@dataclass
class Waves:
    """A copy's waveforms: time (ns), its pins' and output's voltages, the
    current its supply gives (A) and the current into each input (A)."""
    t: list
    v: dict
    y: list
    i_vdd: list
    i_in: dict = field(default_factory=dict)


def environment():
    if shutil.which("ngspice") is None:
        raise LinkMullerError("ngspice not found on PATH")
    return dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(kit_file()), OMP_NUM_THREADS="1")


def simulate(copies, corner, drivers, tstop, run_dir, title, tmax=None, method="trap", loose=False):
    """Run the copies side by side; {tag: Waves}."""
    os.makedirs(run_dir, exist_ok=True)
    shutil.copy(kit_file("libs.tech", "ngspice", ".spiceinit"), os.path.join(run_dir, ".spiceinit"))
    with open(os.path.join(run_dir, f"{title}.sp"), "w") as f:
        f.write(deck(copies, corner, drivers, tstop, title, tmax or TMAX, method, loose))
    raw = os.path.join(run_dir, f"{title}.raw")
    if os.path.exists(raw):
        os.unlink(raw)
    proc = subprocess.run(["ngspice", "-b", f"{title}.sp"], cwd=run_dir, env=environment(), capture_output=True,
                          text=True)
    with open(os.path.join(run_dir, f"{title}.log"), "w") as f:
        f.write(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not os.path.exists(raw):
        raise LinkMullerError(f"audit: ngspice failed on {run_dir}/{title}.sp; see its .log")
    w = read_raw(raw)
    os.unlink(raw)                      # waveforms are large; the deck can make them again
    t = [x * 1e9 for x in w["time"]]
    out = {}
    for n, cp in enumerate(copies):
        out[cp.tag] = Waves(t, {p: w[f"v({p.lower()}{n})"] for p in cp.drives}, w[f"v(y{n})"],
                            [-x for x in w[f"i(vd{n})"]],
                            {p: w[f"i(vm_{p.lower()}{n})"] for p in cp.drives if p not in cp.envelope})
        for p in cp.envelope:
            out[cp.tag].v[p + ".fall"] = w[f"v(f_{p.lower()}{n})"]
            out[cp.tag].v[p + ".rise"] = w[f"v(r_{p.lower()}{n})"]
    return out


def calibrate(corner, drivers, run_dir):
    """The drivers at this corner: for each kit inverter and capacitor of the
    grid, with a stand-in pin, the slew and delay of its output's rise and
    fall."""
    c = C.LIBERTY[corner]
    L = [f"* link-muller audit: drivers at {corner}", f".lib cornerMOSlv.lib {c.section}"]
    L += [f".include {drivers[k]}" for k in DRIVERS]
    L += [f".temp {c.temp:g}", f".option reltol={RELTOL:g}", f"VDRV vdrv 0 {c.vdd:g}",
          f"VS s 0 PWL(0 {c.vdd:g} 0.1n {c.vdd:g} {0.1 + RAMP:g}n 0 {CAL_FALL:g}n 0 {CAL_FALL + RAMP:g}n {c.vdd:g})"]
    keys, saves = [], []
    for k in DRIVERS:
        for cd in CD_GRID[k]:
            n = len(keys)
            inv = {"A": "s", "Y": f"d{n}", "VDD": "vdrv", "VSS": "0"}
            L += [f"X{n} {_inv(drivers, k, inv)}",
                  f"C{n} d{n} 0 {cd + PIN_STANDIN:.6g}p"]
            keys.append((k, cd))
            saves.append(f"v(d{n})")
    for k in BARE:
        for cap in BARE_CAPS:
            n = len(keys)
            inv = {"A": "s", "Y": f"d{n}", "VDD": "vdrv", "VSS": "0"}
            L += [f"X{n} {_inv(drivers, k, inv)}", f"C{n} d{n} 0 {cap:.6g}p"]
            keys.append(("bare", k, cap))
            saves.append(f"v(d{n})")
    L += [".control", "set noaskquit", "set num_threads=1", f"tran 1p {2 * CAL_FALL:g}n 0 {CAL_TMAX:g}n",
          "write drivers.raw v(s) " + " ".join(saves), ".endc", ".end"]
    os.makedirs(run_dir, exist_ok=True)
    shutil.copy(kit_file("libs.tech", "ngspice", ".spiceinit"), os.path.join(run_dir, ".spiceinit"))
    with open(os.path.join(run_dir, "drivers.sp"), "w") as f:
        f.write("\n".join(L) + "\n")
    proc = subprocess.run(["ngspice", "-b", "drivers.sp"], cwd=run_dir, env=environment(), capture_output=True,
                          text=True)
    raw = os.path.join(run_dir, "drivers.raw")
    if proc.returncode != 0 or not os.path.exists(raw):
        raise LinkMullerError(f"audit: ngspice failed on {run_dir}/drivers.sp")
    w = read_raw(raw)
    t = [x * 1e9 for x in w["time"]]
    vdd = c.vdd
    points = {}
    for n, key in enumerate(keys):
        v = w[f"v(d{n})"]
        res = {}
        for edge, start in (("rise", 0.1), ("fall", CAL_FALL)):
            up = edge == "rise"
            t20 = crossing(t, v, 0.2 * vdd if up else 0.8 * vdd, up, start)
            t50 = crossing(t, v, 0.5 * vdd, up, start)
            t80 = crossing(t, v, 0.8 * vdd if up else 0.2 * vdd, up, start)
            res[edge] = (t80 - t20, t50 - start)
        points[key] = res
    return Calibration(corner, points)


def edges(w, vdd, pin, after):
    """(t50, 20-80% slew, 'rise'|'fall') of the pin's first edge after `after`."""
    v = w.v[pin]
    cands = []
    for up in (True, False):
        t50 = crossing(w.t, v, 0.5 * vdd, up, after)
        if t50 is not None:
            cands.append((t50, up))
    if not cands:
        return None
    t50, up = min(cands)
    lo, hi = (0.2, 0.8) if up else (0.8, 0.2)
    t_lo = crossing(w.t, v, lo * vdd, up, after)
    t_hi = crossing(w.t, v, hi * vdd, up, t_lo)
    return t50, t_hi - t_lo, "rise" if up else "fall"
