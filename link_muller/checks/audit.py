"""The Liberty audit: every cell at every shipped corner, a seeded sample of
points of every entry type simulated afresh by a bench that shares no code
with the characteriser (audit_sim: its own decks, stimulus, way into each
state and measurements; audit_lib: its own reading of the Liberty); this
module plans and measures, audit_check compares each figure with what a
timing tool reads from the Liberty there (the table interpolated at the
slews the bench actually made).

What a table value means is the library's definition (README), restated
here from the cell's behaviour alone:
  cell_rise/fall, *_transition: 50%-50% delay, 20-80% slew of Y; a clear or
    preset arc at its worst side-input state;
  rise/fall_power of an arc: its supply energy less half the cycle's load
    energy C*V^2 and half the difference between the mean rise and mean fall
    arc energies at that point (so a rise plus a fall is the cycle's internal
    energy); an input pin's internal_power (when): the energy of the pin's
    rise and of its fall while Y holds in that state;
  capacitance: what a driving gate sees, by its delay: the pin driven by a
    kit inverter reaches 50% when that inverter loaded by a plain capacitor
    C would; rise/fall_capacitance in the state where that edge moves Y,
    their ranges over every state the pin makes that edge in;
  leakage: the power VDD and the inputs deliver in each stable state;
  recovery/removal: a control's release racing a data edge; recovery is the
    smallest data-after-release offset at which Y crosses 50% within 1.1x
    its unraced delay and ends at the new value; removal the largest
    release-after-data offset at which Y moves less than 10% of VDD;
  min_pulse_width: the narrowest low pulse (50%-50% of its edges) after which
    Y holds the forced value, the worst of the held states.
Bands (the larger of relative and absolute): gates.AUDIT, one gate per kind."""
import json
import os
import random
import re
import resource
from dataclasses import dataclass

from .. import corners as C
from ..characterisation import extract
from ..errors import LinkMullerError
from . import audit_lib as AL
from . import audit_sim as S
from .gates import AUDIT, AUDIT_GLITCH, AUDIT_PUSHOUT

# The library's active-low controls: the role (timing_type) of the arc their
# fall makes, and the value it forces (README: reset and set).
CONTROLS = {"RESET_B": ("clear", 0), "SET_B": ("preset", 1)}
WALK_SLEW = 0.05                      # ns: the edges that walk a cell into a state
CAP_DRIVES = (1,)                     # the kit inverters that measure a pin's capacitance
# constraint copies: the table value, and 1.25 bands either side (a copy's
# edges land a few ps from where the drivers' calibration puts them: the
# outer copies still lie past one band)
OFFSETS = (-1.25, 0, 1.25)
PASSIVE_GROUPS = 2                    # input-pin internal_power groups (and passive states) sampled
# ns held in a state before its leakage is read (stack nodes settle through
# leakage: after 2 us some states were still 15% high at typ), in steps of
# LEAK_HOLD/200 by the gear rule (the trapezoidal rule rings at such steps)
LEAK_HOLD = 200000.0


def band(kind, value):
    return AUDIT[kind].width(value)


@dataclass
class Subject:
    name: str
    inputs: list
    output: str
    next_state: object
    netlist: str


def wait(slew, load):
    """ns to leave after an edge of that slew with that load on Y."""
    return 0.4 + 3.0 * slew + 25.0 * load


# --- the cell's behaviour: arcs, passive edges, races, pulses ---------------

def _states(subj):
    return S.reachable(subj.inputs, subj.next_state)


def arc_instances(subj):
    """{(pin, in_edge, out_edge): [(vector before, y)]}: every stable state
    from which that input edge moves Y."""
    out = {}
    for v, y in _states(subj):
        for p in subj.inputs:
            w = dict(v, **{p: 1 - v[p]})
            y2 = subj.next_state(w, y)
            if y2 != y:
                key = (p, "rise" if w[p] else "fall", "rise" if y2 else "fall")
                out.setdefault(key, []).append((v, y))
    return dict(sorted(out.items()))


def passive_instances(subj):
    """[(pin, vector with the pin low, y)]: states in which the pin may rise
    and fall while Y holds."""
    out = []
    for v, y in _states(subj):
        for p in subj.inputs:
            if v[p]:
                continue
            hi = dict(v, **{p: 1})
            if subj.next_state(v, y) == y and subj.next_state(hi, y) == y:
                out.append((p, v, y))
    return out


def race_instances(subj):
    """[(control, data pin, data edge, vector with the control low, forced y)]:
    a release that lets Y move, raced by a data edge that withdraws the move."""
    out = []
    for c, (_, forced) in CONTROLS.items():
        if c not in subj.inputs:
            continue
        for v, y in _states(subj):
            if v[c] or y != forced:
                continue
            rel = dict(v, **{c: 1})
            moved = subj.next_state(rel, y)
            if moved == y:
                continue
            for d in subj.inputs:
                if d == c:
                    continue
                w = dict(rel, **{d: 1 - v[d]})
                if subj.next_state(w, y) == y and subj.next_state(w, moved) == moved:
                    out.append((c, d, "rise" if w[d] else "fall", v, y))
    return out


def pulse_instances(subj):
    """[(control, vector with the control high, y)]: held states from which
    the control's low pulse moves Y to the forced value for good (the data
    inputs then hold it)."""
    out = []
    for c, (_, forced) in CONTROLS.items():
        if c not in subj.inputs:
            continue
        for v, y in _states(subj):
            if v[c] and y != forced and subj.next_state(v, forced) == forced:
                out.append((c, v, y))
    return out


def vec_name(v, y=None):
    s = "".join(f"{p}{v[p]}" for p in sorted(v))
    return s if y is None else f"{s}_Y{y}"


def state_of(name):
    """'A0B1_Y1' -> ({'A': 0, 'B': 1}, 1)."""
    vec, y = name.rsplit("_Y", 1)
    return {m.group(1): int(m.group(2)) for m in re.finditer(r"([A-Z_]+?)([01])", vec)}, int(y)


def after_state(a):
    """The state an arc's edge leaves the cell in."""
    v, y = state_of(a["state"])
    return dict(v, **{a["pin"]: 1 if a["ein"] == "rise" else 0}), 1 if a["eout"] == "rise" else 0


# --- copies ------------------------------------------------------------------

def _changed(a, b):
    (p,) = [q for q in a if a[q] != b[q]]
    return p


@dataclass
class Plan:
    """A copy to build: the walk into its state (vectors, one input changing
    at a time), then the (pin, value, gap before it ns) events of `tail`."""
    kind: str
    tag: str
    path: list
    tail: list
    drives: dict
    load: float
    info: dict
    envelope: dict = None


def _steps(p):
    """The walk's steps: [(pin, value, the wait after it)]."""
    out = []
    for a, b in zip(p.path, p.path[1:]):
        q = _changed(a, b)
        out.append((q, b[q], wait(p.drives[q].slew["rise" if b[q] else "fall"], p.load)))
    return out


def _build(subj, plans):
    """Copies whose walks step on one grid (the longest wait of the deck)
    and end together, so that the tails start at the same time: the
    copies' edges then share the fine time steps they need.  Sets
    info['ts'] (t50 of each tail event) and info['end'] of each plan;
    returns (copies, stop time)."""
    grid = max([w for p in plans for _, _, w in _steps(p)] + [0.0])
    lead = 0.3 + max(max(d.delay.values()) for p in plans for d in p.drives.values())
    t_tail = lead + grid * max(len(p.path) - 1 for p in plans)
    copies, stop = [], 0.0
    for p in plans:
        steps = _steps(p)
        events = [(t_tail - grid * (len(steps) - k), q, val) for k, (q, val, _) in enumerate(steps)]
        t, ts = t_tail, []
        for q, val, gap in p.tail:
            t += gap
            events.append((t, q, val))
            ts.append(t)
        slew_max = max(max(d.slew.values()) for d in p.drives.values())
        p.info.update(ts=ts, end=t + wait(slew_max, p.load))
        stop = max(stop, p.info["end"])
        copies.append(S.Copy(p.tag, subj.name, subj.netlist, dict(p.path[0]), events, p.drives, p.load,
                             subj.output, p.envelope or {}))
    return copies, stop


# Copies per deck: a deck's time steps are the union of its copies', and
# every device is evaluated at every step, so a deck of many copies costs
# more per copy than a few of them; a few share ngspice's start-up.
CHUNK = 8


# core-seconds of ngspice by deck kind in this process (audit.run reports them)
COST = {}


def _run(subj, corner, drivers, plans, run_dir, title, tmax=None, method="trap", chunk=CHUNK, loose=False):
    """Simulate the plans, `chunk` side by side in a deck; [(plan, Waves)]."""
    out = []
    for k in range(0, len(plans), chunk):
        part = plans[k:k + chunk]
        copies, stop = _build(subj, part)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        waves = S.simulate(copies, corner, drivers, stop, run_dir, f"{title}_{k // chunk}", tmax=tmax,
                           method=method, loose=loose)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        kind = title.rstrip("0123456789")
        COST[kind] = COST.get(kind, 0.0) + (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        out += [(p, waves[p.tag]) for p in part]
    return out


def _drives(subj, cal, special):
    """A drive per input: `special` {pin: (slew, edge)} at those slews, the
    rest at WALK_SLEW."""
    return {p: cal.drive(*special[p]) if p in special else cal.drive(WALK_SLEW, "rise") for p in subj.inputs}


def sample(key, n1, n2=None):
    """The table points to check: the largest-slew x largest-load corner and
    an interior point drawn by a generator seeded with `key`."""
    rng = random.Random(key)
    if n2 is None:
        return [(n1 - 1,), (rng.randrange(1, n1 - 1),)]
    return [(n1 - 1, n2 - 1), (rng.randrange(1, n1 - 1), rng.randrange(1, n2 - 1))]


# --- measuring -----------------------------------------------------------------

def _static_power(w, vdd, t1, t2):
    p = [vdd * i for i in w.i_vdd]
    total = S.integral(w.t, p, t1, t2)
    for pin, cur in w.i_in.items():
        total += S.integral(w.t, [v * i for v, i in zip(w.v[pin], cur)], t1, t2)
    return total / (t2 - t1)


def _energy(w, vdd, t1, t2):
    """fJ the supply gives between t1 and t2 (ns); the state's leakage over
    the window is taken off later (compare), from the leakage deck."""
    return S.integral(w.t, [vdd * i for i in w.i_vdd], t1, t2) * 1e6


def _y_edge(w, vdd, after):
    """(t50, 20-80% slew, 'rise'|'fall') of Y's first full edge after `after`, or None."""
    for up in (True, False):
        t50 = S.crossing(w.t, w.y, 0.5 * vdd, up, after)
        if t50 is not None:
            lo, hi = (0.2, 0.8) if up else (0.8, 0.2)
            t_lo = S.crossing(w.t, w.y, lo * vdd, up, after)
            t_hi = S.crossing(w.t, w.y, hi * vdd, up, t_lo)
            if t_hi is not None:
                return t50, t_hi - t_lo, "rise" if up else "fall"
    return None


def _axes(out_pin):
    """(slews, loads) of the output's delay tables."""
    for g in out_pin.find("timing"):
        for t in g.groups:
            if t.kind in ("cell_rise", "cell_fall"):
                tb = AL.table(t)
                return tb.index_1, tb.index_2
    raise LinkMullerError("audit: the output has no delay table")


def parse_when(when):
    """{pin: 0|1} of a `when` (A&!B, A*!B)."""
    out = {}
    for lit in when.replace("*", "&").split("&"):
        lit = lit.strip().strip("()")
        out[lit.lstrip("!")] = 0 if lit.startswith("!") else 1
    return out


def _when(v, y, output):
    return "&".join((p if v[p] else f"!{p}") for p in sorted(v)) + ("&" if v else "") + \
        (output if y else f"!{output}")


def constraint_table(lib, control, data, check, dedge):
    """The rise_constraint table of the control's `check` against the data edge, or None."""
    ing = {"rise": "rising", "fall": "falling"}[dedge]
    for g in lib.one("pin", control).find("timing"):
        if g.attrs.get("related_pin") == data and g.attrs.get("timing_type") == f"{check}_{ing}":
            return AL.table(g.one("rise_constraint"))
    return None


def mpw_table(lib, control):
    for g in lib.one("pin", control).find("timing"):
        if g.attrs.get("timing_type") == "min_pulse_width":
            return AL.table(g.groups[0])
    return None


def _edge_gap(drives, load):
    return wait(max(max(d.slew.values()) for d in drives.values()), load)


ALL = ("arcs", "passive", "caps", "leakage", "races")


def _apart(out_pin):
    """The table point (i, j) where the least separated of the output's
    rise/fall pairs (cell_rise/cell_fall, rise/fall_transition) of any arc
    is separated most."""
    pairs = [(AL.table(g.one(a)), AL.table(g.one(b))) for g in out_pin.find("timing")
             if g.find("cell_rise") and g.find("cell_fall")
             for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"))]
    n1, n2 = len(pairs[0][0].index_1), len(pairs[0][0].index_2)
    return max(((i, j) for i in range(n1) for j in range(n2)),
               key=lambda ij: min(abs(r.values[ij[0]][ij[1]] / f.values[ij[0]][ij[1]] - 1) for r, f in pairs))


def measure(subj, corner, lib_text, work, drivers=None, cal=None, kinds=ALL, separation=True):
    """Simulate the sample of every entry type of one cell at one corner;
    returns the measurements (a dict that json can hold).  Table points and
    offsets come from the Liberty's own axes and values; the figures come
    from simulation alone."""
    vdd = C.LIBERTY[corner].vdd
    drivers = drivers or S.driver_netlists(work)
    cal = cal or S.calibrate(corner, drivers, os.path.join(work, "drivers", corner))
    _, cells = AL.library(lib_text)
    if subj.name not in cells:
        raise LinkMullerError(f"audit: {subj.name} is not in the Liberty")
    lib = cells[subj.name]
    slews, loads = _axes(lib.one("pin", subj.output))
    run_dir = os.path.join(work, subj.name, corner)
    walk = lambda v, y: S.walk(subj.inputs, subj.next_state, v, y)
    m = {"cell": subj.name, "corner": corner, "vdd": vdd, "slews": slews, "loads": loads,
         "points": sample(f"{subj.name}/{corner}/arcs", len(slews), len(loads)),
         "arcs": [], "passive": [], "caps": [], "leak": [], "races": [], "pulses": [], "holds": []}

    # and where the Liberty's rise and fall tables of every arc lie furthest
    # apart (lm_c3_1's delays are 2-3% apart at both sampled points: an
    # exchange of the two tables must show somewhere)
    if separation:
        apart = _apart(lib.one("pin", subj.output))
        if apart not in m["points"]:
            m["points"].append(apart)

    # arcs: every state of every arc at the sampled points, one deck per point
    for i, j in (m["points"] if "arcs" in kinds else []):
        plans = []
        for (pin, ein, eout), states in arc_instances(subj).items():
            for v, y in states:
                dr = _drives(subj, cal, {pin: (slews[i], ein)})
                plans.append(Plan("arc", f"arc_{pin}_{ein}_{vec_name(v, y)}", walk(v, y),
                                  [(pin, 1 if ein == "rise" else 0, _edge_gap(dr, loads[j]))], dr, loads[j],
                                  dict(pin=pin, ein=ein, eout=eout, state=vec_name(v, y), y=y, i=i, j=j,
                                       slew=slews[i], load=loads[j])))
        for p, w in _run(subj, corner, drivers, plans, run_dir, f"arcs{i}{j}"):
            m["arcs"].append(_measure_arc(w, vdd, p))

    # input-pin internal power: two groups (a seeded draw), one at the
    # largest slew and one at an interior slew, each a rise and a fall while
    # Y holds after a warm-up pair; capacitance: every state in which an
    # edge of the pin moves Y, and two seeded passive states
    rng = random.Random(f"{subj.name}/{corner}/passive")
    pas = passive_instances(subj)
    picked = rng.sample(pas, min(PASSIVE_GROUPS, len(pas)))
    plans = []
    for n, (pin, v, y) in enumerate(picked if "passive" in kinds else []):
        for (i,) in sample(f"{subj.name}/{corner}/passive/{pin}/{vec_name(v, y)}", len(slews))[n % 2:n % 2 + 1]:
            dr = _drives(subj, cal, {pin: (slews[i], "rise")})
            g = _edge_gap(dr, 0.001)
            plans.append(Plan("passive", f"pas_{pin}_{vec_name(v, y)}_{i}", walk(v, y),
                              [(pin, 1, g), (pin, 0, g), (pin, 1, g), (pin, 0, g)], dr, 0.001,
                              dict(pin=pin, state=vec_name(v, y), y=y, i=i, slew=slews[i],
                                   when=_when({q: v[q] for q in v if q != pin}, y, subj.output))))
    # a pin's capacitance in each state it makes an edge in: its arcs' states
    # one copy each, its passive states a rise and a fall in one copy
    cap_plans = [((pin, v, y), [("rise" if v[pin] == 0 else "fall", "arc")])
                 for (pin, ein, _), states in arc_instances(subj).items() for v, y in states]
    cap_plans += [((pin, v, y), [("rise", "passive"), ("fall", "passive")])
                  for pin, v, y in rng.sample(pas, min(PASSIVE_GROUPS, len(pas)))]
    # each control held low while its data inputs walk every vector (Gray
    # order): Y must stay at the forced value (the role of a clear/preset)
    for c, (_, forced) in CONTROLS.items():
        if c not in subj.inputs or "caps" not in kinds:
            continue
        data = [p for p in subj.inputs if p != c]
        v0 = dict({p: 0 for p in data}, **{c: 0})
        gray = [[(k >> b ^ k >> (b + 1)) & 1 for b in range(len(data))] for k in range(1, 2 ** len(data))] + \
            [[0] * len(data)]
        tail, last = [], [0] * len(data)
        for code in gray:
            (b,) = [b for b in range(len(data)) if code[b] != last[b]]
            tail.append((data[b], code[b], 1.0))
            last = code
        plans.append(Plan("hold", f"hold_{c}", walk(v0, forced), tail, _drives(subj, cal, {}), loads[0],
                          dict(c=c, forced=forced)))
    for (pin, v, y), edges in (cap_plans if "caps" in kinds else []):
        for k in CAP_DRIVES:
            dr = _drives(subj, cal, {})
            dr[pin] = cal.bare(k)
            tail = [(pin, 1 if e == "rise" else 0, 1.0) for e, _ in edges]
            plans.append(Plan("cap", f"cap_{pin}_{vec_name(v, y)}_{k}", walk(v, y), tail, dr, loads[0],
                              dict(pin=pin, state=vec_name(v, y), edges=edges, k=k)))
    passive_plans = sorted((p for p in plans if p.kind == "passive"), key=lambda p: p.info["i"])
    for p, w in _run(subj, corner, drivers, passive_plans, run_dir, "passive"):
        m["passive"].append(_measure_passive(w, vdd, p))
    for p, w in _run(subj, corner, drivers, [p for p in plans if p.kind in ("cap", "hold")], run_dir, "caps",
                     chunk=16):
        if p.kind == "hold":
            t1, t2 = p.info["ts"][0] - 0.5, p.info["end"]
            dev = S.excursion(w.t, w.y, t1, t2, p.info["forced"], vdd)
            m["holds"].append(dict(c=p.info["c"], held=AUDIT_GLITCH.ok(dev / vdd), deviation=dev))
        else:
            m["caps"] += _measure_cap(w, vdd, p, cal)

    # leakage: every stable state, held LEAK_HOLD ns
    plans = [Plan("leak", f"leak_{vec_name(v, y)}", walk(v, y), [(subj.inputs[0], v[subj.inputs[0]], LEAK_HOLD)],
                  _drives(subj, cal, {}), 0.001, dict(state=vec_name(v, y), when=_when(v, y, subj.output), y=y))
             for v, y in (_states(subj) if "leakage" in kinds else [])]
    for p, w in _run(subj, corner, drivers, plans, run_dir, "leakage", tmax=LEAK_HOLD / 200, method="gear",
                     chunk=max(1, len(plans)), loose=True):
        t2 = p.info["ts"][0]
        m["leak"].append(dict(state=p.info["state"], when=p.info["when"],
                              held=(S.value_at(w.t, w.y, t2) > vdd / 2) == bool(p.info["y"]),
                              pw=_static_power(w, vdd, t2 - LEAK_HOLD / 4, t2) * 1e12))

    # races and pulses: copies on either side of the table's value
    ctx, plans = {}, []

    def race_plan(key, check, k, delta):
        c, d, dedge, v, f, dr, gap, base = ctx[key]
        # the release stays `gap` after the walk; the data edge moves about it
        ev = [(c, 1, gap), (d, 1 - v[d], delta)] if delta >= 0 else [(d, 1 - v[d], gap + delta), (c, 1, -delta)]
        if delta < 0 and gap + delta < gap / 2:
            ev[0] = (d, 1 - v[d], gap / 2)
        return Plan("race", f"race_{key[0]}_{key[1]}{key[2]}_{check}{k}", walk(v, f), ev, dr, loads[1],
                    dict(base, check=check, aim=delta))

    def pulse_plan(key, k, width):
        c, v, y, dr, gap, env, base = ctx[key]
        # the pulse's rise is placed `width` after its fall, whichever comes first
        ev = [(c, 0, gap), (c, 1, width)] if width > 0 else [(c, 1, gap + width), (c, 0, -width)]
        return Plan("pulse", f"pulse_{key[0]}_{key[1]}_{k}", S.walk(subj.inputs, subj.next_state, v, y, frozen=(c,)),
                    ev, dr, loads[1], dict(base, aim=width), envelope=env)

    races = race_instances(subj) if "races" in kinds else []
    for n, (c, d, dedge, v, f) in enumerate(races):
        rec, rem = constraint_table(lib, c, d, "recovery", dedge), constraint_table(lib, c, d, "removal", dedge)
        name = f"{c}_{d}_{dedge}"
        if rec is None or rem is None:
            m["races"].append(dict(race=name, missing=True))
            continue
        # one point a race, the largest slews and a seeded interior point in
        # turn (both where the cell has one race)
        pts = sample(f"{subj.name}/{corner}/{name}", len(rec.index_1), len(rec.index_2))
        for i, j in (pts if len(races) == 1 else pts[n % 2:n % 2 + 1]):
            sc, sd = rec.index_1[i], rec.index_2[j]
            dr = _drives(subj, cal, {c: (sc, "rise"), d: (sd, dedge)})
            gap = _edge_gap(dr, loads[1])
            base = dict(race=name, c=c, d=d, dedge=dedge, forced=f, i=i, j=j, sc=sc, sd=sd)
            ctx[(name, i, j)] = (c, d, dedge, v, f, dr, gap, base)
            plans.append(Plan("race_ref", f"race_{name}_{i}{j}_ref", walk(v, f), [(c, 1, gap)], dr, loads[1],
                              dict(base)))
            for check, value in (("recovery", rec.at(sc, sd)), ("removal", rem.at(sc, sd))):
                centre = value if check == "recovery" else -value
                plans += [race_plan((name, i, j), check, k, centre + off * band("constraint", value))
                          for k, off in enumerate(OFFSETS)]
    for c, v, y in (pulse_instances(subj) if "races" in kinds else []):
        mpw = mpw_table(lib, c)
        name = f"{c}_{vec_name(v, y)}"
        if mpw is None:
            m["pulses"].append(dict(pulse=name, c=c, missing=True))
            continue
        for (i,) in sample(f"{subj.name}/{corner}/{c}/mpw", len(mpw.index_1)):
            sc = mpw.index_1[i]
            dr = _drives(subj, cal, {c: (sc, "fall")})
            ctx[(name, i)] = (c, v, y, dr, _edge_gap(dr, loads[1]) + sc,
                              {c: (cal.drive(sc, "fall"), cal.drive(sc, "rise"))},
                              dict(pulse=name, c=c, forced=CONTROLS[c][1], i=i, sc=sc))
            plans += [pulse_plan((name, i), k, mpw.at(sc) + off * band("constraint", mpw.at(sc)))
                      for k, off in enumerate(OFFSETS)]
    done = _run(subj, corner, drivers, plans, run_dir, "races")
    refs = {(p.info["race"], p.info["i"], p.info["j"]): _race_ref(w, vdd, p) for p, w in done
            if p.kind == "race_ref"}
    got = _race_results(done, vdd, refs)
    # Each copy's edges land some ps from where the drivers' calibration aims
    # them (up to 1% of the slew): where the copies of a check then miss one
    # band beyond the table's value on either side, its copies go again with
    # that shift taken off.
    again = []
    for (key, check), rs in _by_check(got).items():
        sign = -1 if check == "removal" else 1          # removal: the data edge comes first
        xs, aims = [sign * r["x"] for r in rs], [sign * r["aim"] for r in rs]
        b = (max(aims) - min(aims)) / (OFFSETS[-1] - OFFSETS[0])
        centre = sum(aims) / len(aims)
        if min(xs) <= centre - b and max(xs) >= centre + b:
            continue
        shift = sum(r["x"] - r["aim"] for r in rs) / len(rs)
        for k, r in enumerate(rs):
            again.append(pulse_plan(key, k + len(OFFSETS), r["aim"] - shift) if check == "pulse" else
                         race_plan(key, check, k + len(OFFSETS), r["aim"] - shift))
    got += _race_results(_run(subj, corner, drivers, again, run_dir, "races_again"), vdd, refs)
    m["races"] += [r for r in got if "race" in r]
    m["pulses"] += [r for r in got if "pulse" in r]
    return m


def _race_results(done, vdd, refs):
    """The raced and pulsed copies measured, each with where it landed ('x':
    the data edge's offset from the release, or the pulse's width) and
    where it was aimed."""
    out = []
    for p, w in done:
        if p.kind == "race":
            r = _measure_race(w, vdd, p, refs[(p.info["race"], p.info["i"], p.info["j"])])
            out.append(dict(r, x=r["delta"]))
        elif p.kind == "pulse":
            r = _measure_pulse(w, vdd, p)
            out.append(dict(r, x=r["width"]))
    return out


def _by_check(results):
    """{(point key, 'recovery'|'removal'|'pulse'): [copies]}, in order."""
    out = {}
    for r in results:
        key = ((r["race"], r["i"], r["j"]), r["check"]) if "race" in r else ((r["pulse"], r["i"]), "pulse")
        out.setdefault(key, []).append(r)
    return out


def _measure_arc(w, vdd, p):
    """Delay, Y's slew, direction and supply energy of the arc's edge."""
    info = dict(p.info)
    tm = info["ts"][0]
    e = S.edges(w, vdd, info["pin"], tm - 3 * max(p.drives[info["pin"]].slew.values()) - 0.5)
    t50, slew, pin_edge = e
    start = tm - p.drives[info["pin"]].delay[info["ein"]]      # the driver's ramp starts here
    y0 = S.value_at(w.t, w.y, start)
    ye = _y_edge(w, vdd, start)
    info.update(in_slew=slew, in_edge=pin_edge, y_before=int(y0 > vdd / 2),
                y_after=int(S.value_at(w.t, w.y, info["end"]) > vdd / 2),
                energy=_energy(w, vdd, start, info["end"]), window=info["end"] - start)
    if ye:
        info.update(delay=ye[0] - t50, transition=ye[1], out_edge=ye[2])
    return info


def _measure_passive(w, vdd, p):
    """Supply energy (fJ) of the measured rise and fall (the second pair),
    the slews made, and whether Y held."""
    info = dict(p.info)
    ts, pin = info["ts"], info["pin"]
    d = p.drives[pin]
    starts = [t - d.delay["rise" if k % 2 == 0 else "fall"] for k, t in enumerate(ts)]
    e_rise = _energy(w, vdd, starts[2], starts[3])
    e_fall = _energy(w, vdd, starts[3], info["end"])
    r, f = S.edges(w, vdd, pin, starts[2] - 0.01), S.edges(w, vdd, pin, starts[3] - 0.01)
    held = AUDIT_GLITCH.ok(S.excursion(w.t, w.y, starts[0], info["end"], info["y"], vdd) / vdd)
    info.update(e_rise=e_rise, e_fall=e_fall, win_rise=starts[3] - starts[2], win_fall=info["end"] - starts[3],
                slew_rise=r[1], slew_fall=f[1], held=held)
    return info


def _measure_cap(w, vdd, p, cal):
    """The pin's capacitance (pF) at each of its edges: the plain capacitor
    on which the same kit inverter makes its 50% crossing as late."""
    out = []
    v, y = state_of(p.info["state"])
    pin = p.info["pin"]
    for t50, (edge, kind) in zip(p.info["ts"], p.info["edges"]):
        start = t50 - p.drives[pin].delay[edge]
        t = S.crossing(w.t, w.v[pin], 0.5 * vdd, edge == "rise", start)
        state = vec_name(v, y) if edge == "rise" or kind == "arc" else vec_name(dict(v, **{pin: 1}), y)
        out.append(dict(pin=pin, edge=edge, state=state, kind=kind, k=p.info["k"], delay=t - start,
                        cap=cal.cap_for_delay(p.info["k"], edge, t - start)))
    return out


def _race_ref(w, vdd, p):
    """The unraced release: the control's t50 and Y's delay after it."""
    c = p.info["c"]
    tc = p.info["ts"][0]
    e = S.edges(w, vdd, c, tc - 3 * max(p.drives[c].slew.values()) - 0.5)
    ye = _y_edge(w, vdd, e[0] - e[1])
    return dict(dref=ye[0] - e[0] if ye else None, slew_c=e[1])


def _measure_race(w, vdd, p, ref):
    """Where the data edge came (its t50 less the release's), its slew, and
    whether the recovery and the removal criteria held."""
    info = dict(p.info)
    c, d = info["c"], info["d"]
    first = min(info["ts"]) - 3 * max(max(x.slew.values()) for x in p.drives.values()) - 0.5
    ec, ed = S.edges(w, vdd, c, first), S.edges(w, vdd, d, first)
    forced = info["forced"]
    up = not forced
    t_cross = S.crossing(w.t, w.y, 0.5 * vdd, up, first)
    y_end = S.value_at(w.t, w.y, info["end"])
    moved_away = S.excursion(w.t, w.y, first, info["end"], not up, vdd)
    info.update(delta=ed[0] - ec[0], slew_c=ec[1], slew_d=ed[1], dref=ref["dref"],
                recovery_ok=t_cross is not None and AUDIT_PUSHOUT.ok((t_cross - ec[0]) / ref["dref"])
                and ((y_end > vdd / 2) == up),
                removal_ok=AUDIT_GLITCH.ok(moved_away / vdd))
    return info


def _measure_pulse(w, vdd, p):
    """The pulse's width (the distance of its two edges' 50% points, each
    edge whole on its own driver) and slew (the mean of theirs), and whether
    Y ends at the forced value."""
    info = dict(p.info)
    c = info["c"]
    first = min(info["ts"]) - 3 * max(max(d.slew.values()) for d in p.envelope[c]) - 0.5
    ef = S.edges(Waves1(w.t, w.v[c + ".fall"]), vdd, "x", first)
    er = S.edges(Waves1(w.t, w.v[c + ".rise"]), vdd, "x", first)
    y_end = S.value_at(w.t, w.y, info["end"])
    ok = AUDIT_GLITCH.ok((vdd - y_end) / vdd if info["forced"] else y_end / vdd)
    info.update(width=er[0] - ef[0], slew=(ef[1] + er[1]) / 2, ok=ok)
    return info


class Waves1:
    """One waveform in the shape S.edges reads (its pin 'x')."""
    def __init__(self, t, v):
        self.t, self.v = t, {"x": v}


# --- the figures of reports/characterisation.md's library table -------------------

REF_SLEW, REF_LOAD = 0.0966, 0.010     # the report's reference point (ns, pF)


def measure_reference(subj, corner, work, drivers, cal):
    """Every data arc (no control pin) at the report's reference point."""
    vdd = C.LIBERTY[corner].vdd
    plans = []
    for (pin, ein, eout), states in arc_instances(subj).items():
        if pin in CONTROLS:
            continue
        for v, y in states:
            dr = _drives(subj, cal, {pin: (REF_SLEW, ein)})
            plans.append(Plan("arc", f"ref_{pin}_{ein}_{vec_name(v, y)}", S.walk(subj.inputs, subj.next_state, v, y),
                              [(pin, 1 if ein == "rise" else 0, _edge_gap(dr, REF_LOAD))], dr, REF_LOAD,
                              dict(pin=pin, ein=ein, eout=eout, state=vec_name(v, y), y=y, i=None, j=None,
                                   slew=REF_SLEW, load=REF_LOAD)))
    run_dir = os.path.join(work, subj.name, corner)
    return [_measure_arc(w, vdd, p) for p, w in _run(subj, corner, drivers, plans, run_dir, "reference")]


# --- running it -----------------------------------------------------------------------

class _Lock:
    """A file lock: parallel audits share the drivers and their calibration."""
    def __init__(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.path = path

    def __enter__(self):
        import fcntl
        self.f = open(self.path, "w")
        fcntl.flock(self.f, fcntl.LOCK_EX)

    def __exit__(self, *exc):
        self.f.close()


def setup(corner, work):
    """(driver netlists, calibration) at a corner, made once per work folder
    (parallel audits wait for the one that makes them)."""
    with _Lock(os.path.join(work, "drivers", ".lock")):
        drivers = S.driver_netlists(work)
    path = os.path.join(work, "drivers", corner, "calibration.json")
    with _Lock(os.path.join(work, "drivers", corner, ".lock")):
        if not os.path.exists(path):
            cal = S.calibrate(corner, drivers, os.path.dirname(path))
            with open(path + ".tmp", "w") as f:
                json.dump({"|".join(map(str, k)): v for k, v in cal.points.items()}, f)
            os.replace(path + ".tmp", path)
    with open(path) as f:
        return drivers, S.Calibration(corner, {_key(k): v for k, v in json.load(f).items()})


def _key(k):
    parts = k.split("|")
    if parts[0] == "bare":
        return ("bare", int(parts[1]), float(parts[2]))
    return (int(parts[0]), float(parts[1]))


def subject(name, netlist):
    """A library cell on its extracted netlist."""
    from .. import cells
    cell = cells.get(name)
    return Subject(name, list(cell.inputs), cell.outputs[0], cell.next_state, os.path.abspath(netlist))


def extract_cells(names, gds_dir, work):
    """{name: netlist}: each cell extracted by Magic from its GDS."""
    return {n: extract.magic(os.path.join(gds_dir, f"{n}.gds"), n, os.path.join(work, "extract")) for n in names}


def audit_cell(name, corner, netlist, lib_text, work, reference=False):
    """Measure one cell at one corner (json-able), with the reference point if asked."""
    subj = subject(name, netlist)
    drivers, cal = setup(corner, work)
    m = measure(subj, corner, lib_text, work, drivers, cal)
    if reference:
        m["reference"] = measure_reference(subj, corner, work, drivers, cal)
    return m


# --- the bench on the kit's own cells ---------------------------------------------------

def _kit_inv(v, y):
    return 1 - v["A"]


def _kit_nand2(v, y):
    return 1 - (v["A"] & v["B"])


def _kit_latch(v, y):
    return v["D"] if v["GATE"] else y


KIT_CELLS = {"sg13g2_inv_1": (["A"], "Y", _kit_inv), "sg13g2_nand2_1": (["A", "B"], "Y", _kit_nand2),
             "sg13g2_dlhq_1": (["D", "GATE"], "Q", _kit_latch)}


def kit_netlists(work):
    """{kit cell: Magic's extraction of it from the kit's GDS}."""
    from ..technology import kit_file
    gds = kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
    return {n: extract.magic(gds, n, os.path.join(work, "kit_extract")) for n in KIT_CELLS}


def kit_subject(name, netlist):
    """A kit cell on a netlist: Magic's extraction, or None for the kit's own
    schematic netlist."""
    from ..technology import kit_file
    inputs, out, fn = KIT_CELLS[name]
    return Subject(name, list(inputs), out, fn,
                   netlist or kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice"))


def audit_kit_cell(name, corner, extracted, kit_text, work):
    """The kit cell measured on both netlists: {'extracted': m, 'schematic': m}."""
    drivers, cal = setup(corner, work)
    return {nl: measure(kit_subject(name, net), corner, kit_text, os.path.join(work, "kit", nl), drivers, cal, kinds,
                        separation=False)
            for nl, net, kinds in (("extracted", extracted, ("caps",)), ("schematic", None, ("arcs", "leakage")))}


# --- the whole library ------------------------------------------------------------------

def _cell_task(args):
    name, corner, netlist, lib_path, work, reference = args
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    COST.clear()
    m = audit_cell(name, corner, netlist, open(lib_path).read(), work, reference)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ("cell", name, corner, m, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime),
            dict(COST))


def _kit_task(args):
    name, corner, extracted, work = args
    from ..characterisation.bench import kit_liberty
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    COST.clear()
    ms = audit_kit_cell(name, corner, extracted, open(kit_liberty(corner)).read(), work)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ("kit", name, corner, ms, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime),
            {f"kit {k}": v for k, v in COST.items()})


def run(names, corners, gds_dir, lib_dir, work, jobs=None, kit_corners=None, log=print):
    """Audit every cell at every corner (and the kit cells at kit_corners):
    {'cells': {(name, corner): m}, 'kit': {(name, corner): ms}, 'cpu': core-s}."""
    import time
    from concurrent.futures import ProcessPoolExecutor, as_completed
    from ..views.liberty import file_name
    jobs = jobs or len(os.sched_getaffinity(0))
    nets = extract_cells(names, gds_dir, work)
    tasks = [(_cell_task, (n, c, nets[n], os.path.join(lib_dir, file_name(c)), work, c == "typ"))
             for n in names for c in corners]
    kit_nets = kit_netlists(work)
    kit_corners = corners if kit_corners is None else kit_corners
    tasks += [(_kit_task, (n, c, kit_nets[n], work)) for n in KIT_CELLS for c in kit_corners]
    out = {"cells": {}, "kit": {}, "cpu": 0.0, "by_kind": {}}
    t0 = time.time()
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = [ex.submit(fn, a) for fn, a in tasks]
        for f in as_completed(futs):
            kind, name, corner, m, cpu, by_kind = f.result()
            out["cells" if kind == "cell" else "kit"][(name, corner)] = m
            out["cpu"] += cpu
            for k, v in by_kind.items():
                out["by_kind"][k] = out["by_kind"].get(k, 0.0) + v
            log(f"{name:14s} audit        {corner:10s} {cpu:5.1f} core-s  {time.time() - t0:.1f} s")
    return out
