"""Characterise cells (ours, or kit cells for calibration) at the corners:
arcs, capacitances, passive edges, races, pulses and leakage as parallel
tasks, longest first; one progress line per cell and corner."""
import math
import os
import resource
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field

from . import bench as B
from . import extract
from . import race as R


@dataclass
class Subject:
    """What a bench needs of a cell: its behaviour, its extracted netlist and
    its drive (the kit inverter whose load axis it gets)."""
    name: str
    inputs: list
    outputs: list
    next_state: object
    spice: str
    ports: list = field(default_factory=list)
    drive: int = 1
    ic_start: bool = True     # Y sets the state (see Bench.start)

    def bench(self, corner, run_dir):
        """An ngspice run folder for this cell at that corner."""
        return B.Bench(run_dir, corner, self.spice, self.name, self.ports, self.outputs[0], self.ic_start)


@dataclass
class Result:
    subject: str
    corner: str
    arcs: dict            # arc key -> (Arc, {(i, j): (delay ns, transition ns, VDD energy pJ)})
    leakage: dict         # ((pin, v)..., y) -> pW
    slews: list
    loads: list
    races: dict = field(default_factory=dict)   # race key -> (Race, {(i, j): (recovery, removal)})
    race_slews: list = field(default_factory=list)      # control slews (index_1), also the pulse widths
    caps: dict = field(default_factory=dict)    # (pin, edge) -> [pF] over the drives x CAP_LOAD_INDEX
    passive: dict = field(default_factory=dict)  # key -> (Passive, {i: (rise pJ, fall pJ)})
    pulses: dict = field(default_factory=dict)  # key -> (Pulse, {i: width ns})
    passive_caps: dict = field(default_factory=dict)  # (pin, edge, state) -> [pF], as caps, Y held
    race_data_slews: list = field(default_factory=list)  # data edge slews (index_2)

    def _passive_caps(self, pin, edge):
        return [v for (p, e, _), vals in sorted(self.passive_caps.items()) if (p, e) == (pin, edge) for v in vals]

    def capacitance(self, pin, edge):
        """The pin's capacitance (pF) for that edge: the mean over the drive
        resistances and loads of the delay-matched values, in the state of
        its arc; for an edge that never moves Y, over its passive states."""
        vals = self.caps.get((pin, edge)) or self._passive_caps(pin, edge)
        return math.fsum(vals) / len(vals) if vals else None

    def capacitance_range(self, pin, edge):
        """(min, max) pF over the arc's state and every passive state."""
        vals = self.caps.get((pin, edge), []) + self._passive_caps(pin, edge)
        return (min(vals), max(vals)) if vals else None


def drive_of(name):
    """A cell's drive from its suffix: lm_c2_2 -> 2 (see the README)."""
    tail = name.rsplit("_", 1)[-1]
    return int(tail) if tail.isdigit() else 1


def subject_from_gds(cell, gds, work):
    spice = extract.magic(gds, cell.name, work)
    return Subject(cell.name, list(cell.inputs), list(cell.outputs), cell.next_state, spice,
                   extract.ports(spice, cell.name), drive_of(cell.name))


def _arc_task(args):
    subj, corner, arc, run_dir, shape, slews, loads = args
    return ("arc", subj.name, corner, arc, B.characterise_arc(subj.bench(corner, run_dir), subj.inputs, arc,
                                                              slews, loads, shape))


def _caps_task(args):
    """Every capacitance of a cell at a corner, one deck: the arcs' pins
    ('cap') and the passive edges' ('passive_cap')."""
    subj, corner, items, run_dir, loads = args
    vals = B.capacitances(subj.bench(corner, run_dir), subj.inputs, [a for _, a in items], loads)
    return ("cap", subj.name, corner, items, vals)


def _passive_task(args):
    subj, corner, passives, run_dir, shape, slews = args
    return ("passive", subj.name, corner, passives, B.passive_energies(subj.bench(corner, run_dir), subj.inputs,
                                                                       passives, slews, shape))


def _race_task(args):
    subj, corner, race, run_dir, shape, (c_slews, d_slews), load = args
    return ("race", subj.name, corner, race, R.characterise_race(subj.bench(corner, run_dir), subj.inputs, race,
                                                                 c_slews, d_slews, load, shape))


def _pulse_task(args):
    subj, corner, pulse, run_dir, shape, slews, load = args
    return ("pulse", subj.name, corner, pulse, R.characterise_pulse(subj.bench(corner, run_dir), subj.inputs,
                                                                    pulse, slews, load, shape))


def _leak_task(args):
    subj, corner, run_dir, states = args
    return ("leak", subj.name, corner, None, B.leakage(subj.bench(corner, run_dir), subj.inputs, states))


def _timed(fn, args):
    """Run a task; its result and the CPU seconds its ngspice runs took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    out = fn(args)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return out, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def _portable(s):
    """The subject without its behaviour function (closures do not pickle)."""
    return Subject(s.name, s.inputs, s.outputs, None, s.spice, s.ports, s.drive, s.ic_start)


# Recovery/removal and pulse widths are measured with this load on Y (the
# second index of the cell's load axis).
RACE_LOAD_INDEX = 1

# Relative cost of a task, for scheduling the longest first.
_COST = {_race_task: 40, _pulse_task: 8, _arc_task: 4, _caps_task: 2, _passive_task: 1, _leak_task: 1}


def _worst(a, b):
    """Two tables of one arc in different states: at each point the larger
    delay, transition and energy."""
    return {k: tuple(max(x, y) for x, y in zip(a[k], b[k])) for k in a}


def characterise(subjects, corners, work, jobs=None, log=print, slews=None, loads=None,
                 controls=(), what=("arcs", "caps", "passive", "leakage")):
    """Return {(subject, corner): Result}; recovery/removal and pulse widths
    of the `controls` (active-low pins such as RESET_B), whose forcing
    (falling) arcs are characterised in every state they move Y from, the
    tables keeping the worst.  slews/loads override the kit's axes (for
    reports at one point).  With both caps and passive, each pin's
    capacitance is measured in its passive states too."""
    jobs = jobs or len(os.sched_getaffinity(0))
    shape = B.driver_shape(os.path.join(work, "shape"))
    race_slews, data_slews = R.constraint_indices()
    tasks, axes, reps = [], {}, {}
    for s in subjects:
        ks, kl = B.kit_indices(s.drive)
        sl, ld = slews or ks, loads or kl
        axes[s.name] = (sl, ld)
        arcs, states, ps = B.arcs(s), B.stable_states(s), _portable(s)
        races, pulses, passive = R.races(s, controls), R.pulses(s, controls), B.passive(s)
        reps[s.name] = {a.key: a for a in arcs}
        for c in corners:
            run_dir = os.path.join(work, s.name, c)
            for arc in arcs:
                if "arcs" in what:
                    forcing = arc.pin in controls and arc.in_edge == "fall"
                    tasks += [(_arc_task, (ps, c, a, run_dir, shape, sl, ld))
                              for a in (B.arc_states(s, arc.pin, arc.in_edge) if forcing else [arc])]
            caps = [("cap", a) for a in arcs] if "caps" in what else []
            if "passive" in what and passive:
                tasks.append((_passive_task, (ps, c, passive, run_dir, shape, sl)))
                if "caps" in what:
                    caps += [("passive_cap", e) for p in passive for e in B.passive_edges(s, p)]
            if caps:
                tasks.append((_caps_task, (ps, c, caps, run_dir, kl)))
            tasks += [(_race_task, (ps, c, r, run_dir, shape, (race_slews, data_slews), kl[RACE_LOAD_INDEX]))
                      for r in races]
            tasks += [(_pulse_task, (ps, c, p, run_dir, shape, race_slews, kl[RACE_LOAD_INDEX])) for p in pulses]
            if "leakage" in what:
                tasks.append((_leak_task, (ps, c, run_dir, states)))
    tasks.sort(key=lambda t: (-_COST[t[0]], t[1][1] not in ("slow", "slow_1p35V")))
    results = {(s.name, c): Result(s.name, c, {}, {}, *axes[s.name], {}, race_slews, race_data_slews=data_slews)
               for s in subjects for c in corners}
    cost = {}     # task kind -> [core-seconds, table points]
    pending = {k: sum(1 for fn, a in tasks if (a[0].name, a[1]) == k) for k in results}
    t0 = time.time()
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = [ex.submit(_timed, fn, a) for fn, a in tasks]
        for f in as_completed(futs):
            (kind, name, corner, item, data), cpu = f.result()
            c = cost.setdefault(kind, [0.0, 0])
            c[0] += cpu
            c[1] += _points(kind, data)
            r = results[(name, corner)]
            if kind == "arc":
                # one table per arc: a forcing arc's states merge into it
                old = r.arcs.get(item.key)
                r.arcs[item.key] = (reps[name][item.key], _worst(old[1], data) if old else data)
            elif kind == "cap":
                for (what_, a), vals in zip(item, data):
                    if what_ == "cap":
                        r.caps[(a.pin, a.in_edge)] = vals
                    else:
                        r.passive_caps[(a.pin, a.in_edge, a.state_key)] = vals
            elif kind == "passive":
                for pas, vals in zip(item, data):
                    r.passive[pas.key] = (pas, vals)
            elif kind == "race":
                r.races[item.key] = (item, data)
            elif kind == "pulse":
                r.pulses[item.key] = (item, data)
            else:
                r.leakage = data
            pending[(name, corner)] -= 1
            if pending[(name, corner)] == 0:
                extra = f", {len(r.races)} races, {len(r.pulses)} pulses" if r.races else ""
                log(f"{name:14s} characterise {corner:10s} {len(r.arcs)} arcs x {len(r.slews) * len(r.loads)} "
                    f"points, {len(r.passive)} passive{extra}  {time.time() - t0:.1f} s")
    characterise.cost = cost
    # in key order, not the order the tasks finished in: sums over arcs (the
    # Liberty's internal energies) then round the same way in every run
    for r in results.values():
        for f in ("arcs", "passive", "races", "pulses", "passive_caps"):
            setattr(r, f, dict(sorted(getattr(r, f).items())))
    return results


def _points(kind, data):
    """Table points a task's result fills: a delay/transition/power table point
    of an arc, a recovery and a removal point of a race, a pulse width, a
    passive power point, one capacitance value, one leakage state."""
    if kind == "race":
        return 2 * len(data)
    if kind == "cap":
        return len(data)
    if kind == "passive":
        return sum(len(d) for d in data)
    return len(data)


def cost_summary(cost):
    """'kind: core-s / points = core-s per point' lines, and the total per point."""
    lines = [f"{k:8s} {c:8.1f} core-s / {n:6d} points = {c / max(n, 1):.4f}" for k, (c, n) in sorted(cost.items())]
    total_c, total_n = math.fsum(c for c, _ in cost.values()), sum(n for _, n in cost.values())
    return lines, total_c / max(total_n, 1)
