"""Characterise cells (ours, or kit cells for calibration) at the corners,
arcs and corners in parallel; one progress line per cell and corner."""
import os
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field

from . import bench as B
from . import extract
from . import race as R


@dataclass
class Subject:
    """What a bench needs of a cell: its behaviour and its extracted netlist."""
    name: str
    inputs: list
    outputs: list
    next_state: object
    spice: str
    ports: list = field(default_factory=list)


@dataclass
class Result:
    subject: str
    corner: str
    arcs: dict            # arc key -> (Arc, {(i, j): (delay, tran, energy, qin)})
    leakage: dict         # ((pin, v)..., y) -> pW
    slews: list
    loads: list
    races: dict = field(default_factory=dict)   # race key -> (Race, {(i, j): (recovery, removal)})
    race_slews: list = field(default_factory=list)

    def capacitance(self, pin, edge, point=(1, 0)):
        """Input capacitance (pF): the pin's charge over the swing, by default at
        the second slew and the lightest load."""
        vdd = B.CORNERS[self.corner].vdd
        vals = [tab[point][3] / vdd for arc, tab in self.arcs.values() if arc.pin == pin and arc.in_edge == edge]
        return sum(vals) / len(vals) if vals else None


def subject_from_gds(cell, gds, work):
    spice = extract.magic(gds, cell.name, work)
    return Subject(cell.name, list(cell.inputs), list(cell.outputs), cell.next_state, spice,
                   extract.ports(spice, cell.name))


def _arc_task(args):
    subj, corner, arc, run_dir, shape, slews, loads = args
    b = B.Bench(run_dir, corner, subj.spice, subj.name, subj.ports)
    return ("arc", subj.name, corner, arc, B.characterise_arc(b, subj.inputs, arc, slews, loads, shape))


def _race_task(args):
    subj, corner, race, run_dir, shape, slews, load = args
    b = B.Bench(run_dir, corner, subj.spice, subj.name, subj.ports)
    return ("race", subj.name, corner, race, R.characterise_race(b, subj.inputs, race, slews, slews, load, shape))


def _leak_task(args):
    subj, corner, run_dir, states = args
    b = B.Bench(run_dir, corner, subj.spice, subj.name, subj.ports)
    return ("leak", subj.name, corner, None, B.leakage(b, subj.inputs, states))


def _portable(s):
    """The subject without its behaviour function (closures do not pickle)."""
    return Subject(s.name, s.inputs, s.outputs, None, s.spice, s.ports)


# Recovery/removal are measured with this load on Y (the kit's second load index).
RACE_LOAD_INDEX = 1


def characterise(subjects, corners, work, jobs=None, log=print, slews=None, loads=None, shape=None,
                 controls=()):
    """Return {(subject, corner): Result}; recovery/removal of the `controls`
    (active-low pins such as RESET_B) against the data inputs where they race."""
    jobs = jobs or len(os.sched_getaffinity(0))
    shape = shape or B.driver_shape(os.path.join(work, "shape"))
    ks, kl = B.kit_indices()
    slews, loads = slews or ks, loads or kl
    race_slews = B.kit_constraint_indices()
    tasks = []
    for s in subjects:
        arcs, states, ps = B.arcs(s), B.stable_states(s), _portable(s)
        races = R.races(s, controls)
        for c in corners:
            run_dir = os.path.join(work, s.name, c)
            for arc in arcs:
                tasks.append((_arc_task, (ps, c, arc, run_dir, shape, slews, loads)))
            for race in races:
                tasks.append((_race_task, (ps, c, race, run_dir, shape, race_slews, kl[RACE_LOAD_INDEX])))
            tasks.append((_leak_task, (ps, c, run_dir, states)))
    # Longest first (more inputs, more arcs; the slow corner), so no core idles at the end.
    tasks.sort(key=lambda t: (-len(t[1][0].inputs), t[1][1] != "slow"))
    results = {(s.name, c): Result(s.name, c, {}, {}, slews, loads, {}, race_slews) for s in subjects for c in corners}
    pending = {k: sum(1 for fn, a in tasks if (a[0].name, a[1]) == k) for k in results}
    t0 = time.time()
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = [ex.submit(fn, a) for fn, a in tasks]
        for f in as_completed(futs):
            kind, name, corner, arc, data = f.result()
            r = results[(name, corner)]
            if kind == "arc":
                r.arcs[arc.key] = (arc, data)
            elif kind == "race":
                r.races[arc.key] = (arc, data)
            else:
                r.leakage = data
            pending[(name, corner)] -= 1
            if pending[(name, corner)] == 0:
                races = f", {len(r.races)} races x {len(race_slews) ** 2} points" if r.races else ""
                log(f"{name:14s} characterise {corner:5s} {len(r.arcs)} arcs x {len(slews) * len(loads)} points"
                    f"{races}  {time.time() - t0:.1f} s")
    return results
