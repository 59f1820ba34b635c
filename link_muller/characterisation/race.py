"""Recovery and removal: the release of RESET_B/SET_B racing a data edge.

A control released while the data inputs ask for the other value (A=B=1 under
RESET_B, A=B=0 under SET_B) lets Y move; a data edge that withdraws that
request (A or B falling, resp. rising) decides the race.  If the data edge comes
late enough, Y completes its move (recovery); if it comes early enough, Y
stays at the forced value without a glitch (removal).  In between Y may move
late, stop half way or not at all.  Which races exist follows from the
cell's next-state function alone.

For each table point (control slew, data slew) the bench bisects the offset
delta = t50(data) - t50(control) inside one ngspice process:
  recovery = smallest delta at which Y has crossed 50% by 1.1x its unraced
             delay after the release (10% push-out) and ends at the new value;
  removal  = -(largest delta at which Y moves less than 10% of VDD).
Liberty's recovery check then asks t50(data) - t50(control) >= recovery, and
removal asks t50(control) - t50(data) >= removal.
"""
import itertools
import os
import re
from dataclasses import dataclass

from ..errors import LinkMullerError
from . import bench as B

PUSHOUT = 1.10      # recovery: Y's crossing may be at most 10% later than unraced
GLITCH = 0.10       # removal: Y may move by at most 10% of VDD
ITERATIONS = 9      # bisection steps: the search range / 2^9 (1-10 ps here)
SETTLE = 0.5        # ns after the deadline and the data edge


@dataclass
class Race:
    control: str      # the active-low control being released
    data: str         # the data input whose edge races it
    data_edge: str    # 'rise' | 'fall'
    vector: dict      # inputs just before the release (control low)
    forced: int       # Y while the control is low
    steps: list       # input vectors reaching `vector`

    @property
    def key(self):
        return f"{self.control}_{self.data}_{self.data_edge}"

    @property
    def out_edge(self):
        return "fall" if self.forced else "rise"


def races(cell, controls):
    """Every (control release, data edge) whose order decides Y."""
    found = []
    for c in controls:
        if c not in cell.inputs:
            continue
        data = [p for p in cell.inputs if p != c]
        for vals in itertools.product((0, 1), repeat=len(data)):
            v = dict(zip(data, vals), **{c: 0})
            f = cell.next_state(v, 0)
            if cell.next_state(v, 1) != f:
                continue                                   # the control does not force here
            released = dict(v, **{c: 1})
            moved = cell.next_state(released, f)
            if moved == f:
                continue                                   # release alone changes nothing
            for d in data:
                w = dict(released, **{d: 1 - v[d]})
                # the data edge first: Y keeps f; the release first: Y keeps the new value
                if cell.next_state(w, f) == f and cell.next_state(w, moved) == moved:
                    steps = B._path_to(cell, v, f)
                    if steps is None:
                        raise LinkMullerError(f"{cell.name}: cannot reach {v} with Y={f}")
                    found.append(Race(c, d, "rise" if v[d] == 0 else "fall", v, f, steps))
    return found


def _bisect(lines, var, test_lines, ok_expr, pass_small, tag):
    """Append ngspice control lines that bisect `var` over [$lo, $hi] (seconds)
    for the edge of ok_expr, which holds on the small side if pass_small, else
    on the large side.  Both ends are tried first: bad<tag>lo/hi is 1 where an
    end does not behave as expected.  Returns the name of the variable holding
    the passing value nearest the edge.  State lives in `set` variables: each
    tran opens a new plot, and vectors made by `let` stay in the old one."""
    passing, failing = ("lo", "hi") if pass_small else ("hi", "lo")
    lines += [f"set {tag}lo = $lo", f"set {tag}hi = $hi"]
    for end in ("lo", "hi"):
        lines += [f"set {var} = ${tag}{end}"] + test_lines + [
            f"let ok = {'1 - ' if end == passing else ''}({ok_expr})", f'set bad{tag}{end} = "$&ok"',
            "destroy all"]
    lines += [f"repeat {ITERATIONS}", f"  let m = (${tag}lo + ${tag}hi) / 2", f'  set {var} = "$&m"']
    lines += ["  " + ln for ln in test_lines]
    lines += [f"  if {ok_expr}", f"    set {tag}{passing} = ${var}", "  else", f"    set {tag}{failing} = ${var}",
              "  end", "  destroy all", "end"]
    return f"{tag}{passing}"


def _point(bench, inputs, race, sc, sd, shape):
    """ngspice control lines for one (control slew, data slew) point: the
    unraced run (sets $tdead, $lo, $hi, $tstop, $tend), then the raced run for
    the offset in $delta; and the recovery / removal pass expressions."""
    vdd = bench.corner.vdd
    mid = B.DELAY_TH * vdd
    c, d = race.control, race.data
    last = race.steps[-1]
    final_d = 1 - last[d]
    sh = shape["rise" if final_d else "fall"]
    lead = -sh[0][0]                     # start of a shaped edge before its 50% point, in slews
    t0 = B.STEP * len(race.steps) + 0.3 + (lead + 1) * (sc + sd)
    pts, t50c, _ = B.stimulus(inputs, race.steps, dict(last, **{c: 1}), t0, sc, vdd, shape)
    lines = [f"alter @v{q.lower()}[pwl] = {B.pwl(pts[q] + [(1e4, pts[q][-1][1])])}" for q in inputs if q != d]
    v0, v1 = vdd * last[d], vdd * final_d
    head = " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts[d])
    step = max(B.TSTEP_PER_SLEW * min(sc, sd), B.TMAX_FLOOR)
    tran = f"tran {step:.6g}n $tstop 0 {step:.6g}n"
    # Unraced: the data edge never comes.  Its delay sets the push-out
    # deadline and the search range: a data edge done before the release
    # starts cannot lose, one starting after the deadline cannot win.
    lines += [f"alter @v{d.lower()}[pwl] = [ {head} 1e4n {v0:.6g} ]",
              f"set tstop = {t50c + 4 * sc + 3:.6g}n", tran,
              f"meas tran dref trig v({c.lower()}) val={mid} rise=1 td={t0 - 0.001}n "
              f"targ v(y) val={mid} {race.out_edge}=1 td={t0 - 0.001}n",
              f"let x = {t50c:.6g}e-9 + {PUSHOUT} * dref", 'set tdead = "$&x"',
              f"let x = -{(lead + 0.5) * (sc + sd):.6g}e-9", 'set lo = "$&x"',
              f"let x = {PUSHOUT} * dref + {(lead + 0.5) * sd:.6g}e-9", 'set hi = "$&x"',
              f"let x = {t50c:.6g}e-9 + {PUSHOUT} * dref + {(2 * lead + 1) * sd + SETTLE:.6g}e-9",
              'set tstop = "$&x"', "let x = x - 1e-11", 'set tend = "$&x"', "destroy all"]
    # the data edge, its 50% point at t50c + delta (delta in seconds)
    te = [f"let te{k} = {t50c:.6g}e-9 + $delta + {tn * sd:.6g}e-9" for k, (tn, _) in enumerate(sh)]
    edge = " ".join(f"$&te{k} {v0 + (v1 - v0) * q:.6g}" for k, (_, q) in enumerate(sh))
    test = te + [f"alter @v{d.lower()}[pwl] = [ {head} {edge} 1e4n {v1:.6g} ]", tran,
                 "meas tran ydead find v(y) at=$tdead",
                 "meas tran yend find v(y) at=$tend",
                 f"meas tran ymax max v(y) from={t0}n to=$tend",
                 f"meas tran ymin min v(y) from={t0}n to=$tend"]
    # ngspice reads '>' in an `if` as a redirect: gt / lt
    if race.out_edge == "rise":
        rec_ok = f"(ydead gt {mid}) * (yend gt {mid})"
        rem_ok = f"(ymax lt {GLITCH * vdd:.6g})"
    else:
        rec_ok = f"(ydead lt {mid}) * (yend lt {mid})"
        rem_ok = f"(ymin gt {(1 - GLITCH) * vdd:.6g})"
    return lines, test, rec_ok, rem_ok


def _run(bench, name, lines):
    rows = bench.run(name, lines + [".endc"])
    # A failed measurement leaves its vector undefined and the bisection would
    # go on with stale values: any error in the log voids the run.
    log = os.path.join(bench.dir, f"{name}.log")
    errors = [ln for ln in open(log) if re.search(r"error|failed", ln, re.I)]
    if errors:
        raise LinkMullerError(f"{bench.cell} {name}: ngspice reported {errors[0].strip()!r}; see {log}")
    return rows


def characterise_race(bench, inputs, race, c_slews, d_slews, load, shape):
    """{(i, j): (recovery_ns, removal_ns)} for control slew i, data slew j."""
    lines = bench.header(inputs) + B.CONTROL + [f"alter CL {load}p"]
    for i, sc in enumerate(c_slews):
        for j, sd in enumerate(d_slews):
            setup, test, rec_ok, rem_ok = _point(bench, inputs, race, sc, sd, shape)
            lines += setup
            rec = _bisect(lines, "delta", test, rec_ok, False, "r")
            rem = _bisect(lines, "delta", test, rem_ok, True, "m")
            lines.append(f"echo \"RES {i} {j} ${rec} ${rem} $badrlo $badrhi $badmlo $badmhi\"")
    out = {}
    for i, j, rec, rem, *bad in _run(bench, f"race_{race.key}", lines):
        if any(float(b) != 0 for b in bad):
            raise LinkMullerError(f"{bench.cell} {race.key} at point ({i}, {j}): the race window is not "
                                  f"inside the search range; see race_{race.key}.log")
        out[(int(i), int(j))] = (float(rec) * 1e9, -float(rem) * 1e9)
    return out


def outcomes(bench, inputs, race, sc, sd, load, shape, deltas):
    """[(recovery criterion met, removal criterion met)] with the data edge at
    each offset delta (ns) from the release: the check of a table value."""
    lines = bench.header(inputs) + B.CONTROL + [f"alter CL {load}p"]
    setup, test, rec_ok, rem_ok = _point(bench, inputs, race, sc, sd, shape)
    lines += setup
    for k, delta in enumerate(deltas):
        lines += [f"set delta = {delta * 1e-9:.6g}"] + test + [
            f"let a = {rec_ok}", f"let b = {rem_ok}", f'echo "RES {k} $&a $&b"', "destroy all"]
    rows = _run(bench, f"outcome_{race.key}", lines)
    return [(float(a) > 0.5, float(b) > 0.5) for _, a, b in sorted(rows, key=lambda r: int(r[0]))]
