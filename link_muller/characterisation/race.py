"""Recovery and removal: the release of RESET_B/SET_B racing a data edge.

A control released while the data inputs ask for the other value (A=B=1 under
RESET_B, A=B=0 under SET_B) lets Y move; a data edge that withdraws that
request (A or B falling, resp. rising) decides the race.  If the data edge comes
late enough, Y completes its move (recovery); if it comes early enough, Y
stays at the forced value without a glitch (removal).  In between Y may move
late, stop half way or not at all.  Which races exist follows from the
cell's next-state function alone.

For each table point (control slew, data slew) the bench searches the offset
delta = t50(data) - t50(control) inside one ngspice process (regula falsi on
Y's level at the deadline, resp. on its largest excursion):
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
TOL = 0.002         # ns: the searches stop once the root is bracketed this closely,
ITERATIONS = 16     # ... or after this many runs
SETTLE = 0.5        # ns after the deadline and the data edge


# Our points (ns) added to the kit's constraint axis, on the control's slew
# and on the data edge's: the set cells' recovery and removal bend between
# its first two points, where a straight line missed them by up to 18 ps.
# Scanned at typ on a 15x15 grid of slews, every race then lands within 10%
# or 5 ps of its tables (worst 0.92 of that band; 0.97 with 0.1 and 0.35 on
# both axes, 36 points against these 30; one point on each: 1.38 at best).
CONTROL_EXTRA = (0.15,)
DATA_EXTRA = (0.1, 0.27)


def constraint_indices():
    """(control slews, data slews): index_1 (the constrained control) and
    index_2 (the related data edge) of the recovery and removal tables, the
    kit's constraint axis (CONSTRAINT_4x4) with our points; the pulse widths
    use the first."""
    kit = set(B.kit_constraint_indices())
    return sorted(kit | set(CONTROL_EXTRA)), sorted(kit | set(DATA_EXTRA))


def tolerance(s1, s2):
    """TOL plus half a percent of the two edges' slews (ns), the pulse-width
    search's resolution: its check tests each width this far and more on
    either side (recovery and removal are searched to TOL)."""
    return TOL + 0.005 * (s1 + s2)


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


def _forcing(cell, controls):
    """(control, data pins, input vector with the control low, the value it
    forces) for every data vector under which a control forces Y."""
    for c in controls:
        if c not in cell.inputs:
            continue
        data = [p for p in cell.inputs if p != c]
        for vals in itertools.product((0, 1), repeat=len(data)):
            v = dict(zip(data, vals), **{c: 0})
            f = cell.next_state(v, 0)
            if cell.next_state(v, 1) == f:
                yield c, data, v, f


def races(cell, controls):
    """Every (control release, data edge) whose order decides Y."""
    found = []
    for c, data, v, f in _forcing(cell, controls):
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


def _min(a, b):
    return f"(({a}) + ({b}) - abs(({a}) - ({b}))) / 2"


def _max(a, b):
    return f"(({a}) + ({b}) + abs(({a}) - ({b}))) / 2"


def _search(lines, var, test_lines, metric, tag, secant=True, tol=None, guess=None):
    """Append ngspice control lines that find the root of `metric` (an ngspice
    expression, increasing in $var, evaluated after test_lines) inside the
    full range [$flo, $fhi], whose ends bracket it by construction.

    The search starts from a bracket of +-GUESS_W round `guess` (an ngspice
    expression; the full range where None) and, where both its ends lie on
    one side of the root, moves it that way, one run a move, each move
    twice as far as the last, then to the full range's end.  Inside the bracket:
    regula falsi, aimed just past the line's root towards the end that did
    not move last (where the line is good, the bracket closes in one run),
    with the Illinois rule (an end kept twice in a row has its value halved
    in the next step: a metric that saturates away from its root still
    converges faster than by halving), at least gap/32 from either end, and
    the middle of a bracket under 2 tol (which closes it whatever the run
    gives), until the bracket is under `tol` ns or after ITERATIONS runs.  With
    secant=False every step takes the middle (for a metric that only tells
    pass from fail).  Afterwards ${tag}a holds the largest value tried with
    metric < 0 and ${tag}b the smallest with metric >= 0; bad{tag} is 1
    where the ends do not bracket the root.  State lives in `set`
    variables: each tran opens a new plot, and vectors made by `let` stay
    in the old one."""
    def evaluate(dst):
        return [f"set {var} = ${dst}"] + test_lines + [f"let f = {metric}", f'set f{dst} = "$&f"', "destroy all"]
    t = tag
    tol = tol or TOL
    if guess is None:
        lines += [f"set {t}a = $flo", f"set {t}b = $fhi"]
    else:
        lines += [f"let g = {guess}", f"let w = {GUESS_W} * abs(g) + {GUESS_W0}e-9",
                  f"let x = {_max('g - w', '$flo')}", f'set {t}a = "$&x"',
                  f"let x = {_min('g + w', '$fhi')}", f'set {t}b = "$&x"']
    lines += evaluate(f"{t}a") + evaluate(f"{t}b")

    def move(up_to, down_to):
        """While both ends lie on one side of the root: the end nearer the
        root becomes the other end, and the new end is up_to (or down_to)."""
        return [f"let up = ($f{t}b lt 0) * (${t}b lt $fhi)", f"let dn = ($f{t}a ge 0) * (${t}a gt $flo)",
                "if up gt 0",
                f"set {t}a = ${t}b", f"set f{t}a = $f{t}b",
                f"let x = {up_to}", f'set {t}b = "$&x"'] + evaluate(f"{t}b") + [
                "else", "if dn gt 0",
                f"set {t}b = ${t}a", f"set f{t}b = $f{t}a",
                f"let x = {down_to}", f'set {t}a = "$&x"'] + evaluate(f"{t}a") + [
                "end", "end"]
    # moves twice as far each time, then (still missing) to the full range's end
    lines += [f"let w = ${t}b - ${t}a", f'set {t}w = "$&w"', f"repeat {EXPANSIONS}"]
    lines += move(_min(f"${t}b + ${t}w", "$fhi"), _max(f"${t}a - ${t}w", "$flo"))
    lines += [f"let w = 2 * ${t}w", f'set {t}w = "$&w"', "end"]
    lines += move("$fhi", "$flo")
    # {t}u, {t}v: the values regula falsi gives the ends a, b (halved when kept)
    lines += [f"let bad = ($f{t}a ge 0) + ($f{t}b lt 0)", f'set bad{t} = "$&bad"',
              f"set {t}u = $f{t}a", f"set {t}v = $f{t}b", f"set {t}s = 0",
              f"if $bad{t} eq 0", f"repeat {ITERATIONS}",
              f"let gap = ${t}b - ${t}a", f"if gap gt {tol:.6g}e-9"]
    if secant:
        lines += [f"let m = (${t}a * ${t}v - ${t}b * ${t}u) / (${t}v - ${t}u)",
                  f"if ${t}s eq 1", f"let m = m - {0.45 * tol:.6g}e-9", "end",
                  f"if ${t}s eq -1", f"let m = m + {0.45 * tol:.6g}e-9", "end",
                  f"let hi = ${t}b - gap / 32", f"let lo = ${t}a + gap / 32",
                  f"let m = {_min('m', 'hi')}", f"let m = {_max('m', 'lo')}",
                  # a bracket under twice the tolerance closes at its middle
                  f"if gap le {2 * tol:.6g}e-9", f"let m = (${t}a + ${t}b) / 2", "end"]
    else:
        lines += [f"let m = (${t}a + ${t}b) / 2"]
    # {t}s: the end the last run moved (1 = b, -1 = a)
    lines += [f'set {t}m = "$&m"'] + evaluate(f"{t}m") + [
              f"if $f{t}m ge 0",
              f"if ${t}s eq 1", f"let x = ${t}u / 2", f'set {t}u = "$&x"', "end",
              f"set {t}s = 1", f"set {t}b = ${t}m", f"set f{t}b = $f{t}m", f"set {t}v = $f{t}m",
              "else",
              f"if ${t}s eq -1", f"let x = ${t}v / 2", f'set {t}v = "$&x"', "end",
              f"set {t}s = -1", f"set {t}a = ${t}m", f"set f{t}a = $f{t}m", f"set {t}u = $f{t}m",
              "end",
              "end", "end", "end"]


# A search starts in a bracket around the value that the neighbouring table
# points predict (+-GUESS_W of it, at least GUESS_W0 ns) and moves it, up
# to EXPANSIONS times, where it misses: table values move smoothly with the
# slews, and a narrow bracket halves the runs a point costs.
GUESS_W = 0.05
GUESS_W0 = 0.005
EXPANSIONS = 8


def _predict(name, i, j, c_slews, d_slews):
    """ngspice expression for table point (i, j) from the points before it
    (row by row), stored in ${name}_<i>_<j>; None for the first."""
    v = lambda a, b: f"${name}_{a}_{b}"
    if j >= 2:
        k = (d_slews[j] - d_slews[j - 1]) / (d_slews[j - 1] - d_slews[j - 2])
        return f"{v(i, j - 1)} + ({v(i, j - 1)} - {v(i, j - 2)}) * {k:.6g}"
    if i >= 1 and j == 1:
        return f"{v(i, 0)} + ({v(i - 1, 1)} - {v(i - 1, 0)})"
    if i >= 2:
        k = (c_slews[i] - c_slews[i - 1]) / (c_slews[i - 1] - c_slews[i - 2])
        return f"{v(i - 1, j)} + ({v(i - 1, j)} - {v(i - 2, j)}) * {k:.6g}"
    if i == 1:
        return v(0, j)
    if j == 1:
        # the first row: the data edge's 50% point moves by about 0.6 of the
        # slew difference (only a starting bracket: the search checks it)
        return f"{v(0, 0)} + {0.6 * (d_slews[1] - d_slews[0]):.6g}e-9"
    return None


def _point(bench, inputs, race, sc, sd, shape, dref=None):
    """ngspice control lines for one (control slew, data slew) point: the
    unraced run (sets $tdead, $lo, $hi, $tstop, $tend, and $drefv, the
    unraced delay), then the raced run for the offset in $delta; and the
    recovery / removal pass expressions.  With dref (an ngspice expression:
    the unraced delay measured at another point of the same control slew;
    the data edge's slew cannot change it) the unraced run is left out."""
    vdd = bench.corner.vdd
    mid = B.DELAY_TH * vdd
    c, d = race.control, race.data
    last = race.steps[-1]
    final_d = 1 - last[d]
    sh = shape["rise" if final_d else "fall"]
    lead = -sh[0][0]                     # start of a shaped edge before its 50% point, in slews
    seq, pre = bench.start(race.steps)
    # the earliest data edge searched (delta = lo, below) starts after T0
    t0 = pre + B.T0 + (lead + 1) * (sc + sd) + lead * sd
    pts, t50c, _ = B.stimulus(inputs, seq, dict(last, **{c: 1}), t0, sc, vdd, shape)
    lines = [f"alter @v{q.lower()}[pwl] = {B.pwl(pts[q] + [(1e4, pts[q][-1][1])])}" for q in inputs if q != d]
    v0, v1 = vdd * last[d], vdd * final_d
    head = " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts[d])
    step = B.TSTEP_PER_SLEW * min(sc, sd)
    tran = f"tran {step:.6g}n $tstop 0 {B.TMAX:g}n"
    # Unraced: the data edge never comes.  Its delay sets the push-out
    # deadline and the search range: a data edge done before the release
    # starts cannot lose, one starting after the deadline cannot win.
    if dref is None:
        lines += [f"alter @v{d.lower()}[pwl] = [ {head} 1e4n {v0:.6g} ]",
                  f"set tstop = {t50c + 4 * sc + 3:.6g}n", tran,
                  f"meas tran dref trig v({c.lower()}) val={mid} rise=1 td={t0 - 0.001}n "
                  f"targ v(y) val={mid} {race.out_edge}=1 td={t0 - 0.001}n"]
    else:
        lines.append(f"let dref = {dref}")
    lines += ['set drefv = "$&dref"',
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
    # ngspice reads '>' in an `if` as a redirect: gt / lt.  The metrics grow
    # with delta: recovery passes where its metric >= 0, removal where < 0.
    # Y's excursion grows about exponentially as the data edge comes later, so
    # removal's metric is its logarithm: near straight, the secant steps land.
    if race.out_edge == "rise":
        rec_ok = f"(ydead gt {mid}) * (yend gt {mid})"
        rem_ok = f"(ymax lt {GLITCH * vdd:.6g})"
        rec_metric = f"{_min('ydead', 'yend')} - {mid}"
        rem_metric = f"ln({_max('ymax', '1e-3')} / {GLITCH * vdd:.6g})"
    else:
        rec_ok = f"(ydead lt {mid}) * (yend lt {mid})"
        rem_ok = f"(ymin gt {(1 - GLITCH) * vdd:.6g})"
        rec_metric = f"{mid} - {_max('ydead', 'yend')}"
        rem_metric = f"ln({_max(f'{vdd:.6g} - ymin', '1e-3')} / {GLITCH * vdd:.6g})"
    return lines, test, (rec_ok, rec_metric), (rem_ok, rem_metric)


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
    lines = bench.header(inputs, y0=race.forced) + B.CONTROL + [f"alter CL {load}p"]
    for i, sc in enumerate(c_slews):
        for j, sd in enumerate(d_slews):
            # the unraced delay once per control slew
            setup, test, (_, rec), (_, rem) = _point(bench, inputs, race, sc, sd, shape,
                                                     dref=f"$dref_{i}" if j else None)
            lines += setup + ["set flo = $lo", "set fhi = $hi"] + ([] if j else [f"set dref_{i} = $drefv"])
            # to TOL alone: tables read between their points must land within
            # 5 ps, and 0.5% of slews up to 2.5 ns would take 15 ps of that
            _search(lines, "delta", test, rec, "r", tol=TOL, guess=_predict("rv", i, j, c_slews, d_slews))
            _search(lines, "delta", test, rem, "m", tol=TOL, guess=_predict("mv", i, j, c_slews, d_slews))
            # recovery: the earliest data edge found to pass; removal: the latest
            lines += [f"set rv_{i}_{j} = $rb", f"set mv_{i}_{j} = $ma",
                      f"echo \"RES {i} {j} $rb $ma $badr $badm\""]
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
    lines = bench.header(inputs, y0=race.forced) + B.CONTROL + [f"alter CL {load}p"]
    setup, test, (rec_ok, _), (rem_ok, _) = _point(bench, inputs, race, sc, sd, shape)
    lines += setup
    for k, delta in enumerate(deltas):
        lines += [f"set delta = {delta * 1e-9:.6g}"] + test + [
            f"let a = {rec_ok}", f"let b = {rem_ok}", f'echo "RES {k} $&a $&b"', "destroy all"]
    rows = _run(bench, f"outcome_{race.key}", lines)
    return [(float(a) > 0.5, float(b) > 0.5) for _, a, b in sorted(rows, key=lambda r: int(r[0]))]


@dataclass
class Pulse:
    """A low pulse on an active-low control from a held state where the
    control's forced value differs from Y: the pulse must force Y, and Y must
    keep the forced value once the control is released (the data inputs
    hold it)."""
    control: str
    vector: dict      # inputs before the pulse (control high)
    y: int            # Y before the pulse
    forced: int
    steps: list

    @property
    def key(self):
        return f"{self.control}_" + "".join(f"{k}{v}" for k, v in sorted(self.vector.items())
                                            if k != self.control) + f"_Y{self.y}"


def pulses(cell, controls):
    """Every held state from which a pulse on a control flips Y for good."""
    found = []
    for c, _, low, forced in _forcing(cell, controls):
        high = dict(low, **{c: 1})
        y = 1 - forced
        # Y held at the other value before, and the forced value kept after
        if cell.next_state(high, y) == y and cell.next_state(high, forced) == forced:
            steps = B._path_to(cell, high, y)
            if steps:
                found.append(Pulse(c, high, y, forced, steps))
    return found


def _pulse_test(bench, inputs, pulse, sc, shape):
    """(setup lines, test lines, metric, pass expr): a low pulse on the
    control whose 50%-to-50% width is $width (s), its falling and rising
    edges shaped as ever (the control follows the higher of the two, so a
    pulse narrower than its edges stops short of the rail); the metric grows
    with the width and is >= 0 where Y ends at the forced value (within
    GLITCH of its rail)."""
    vdd = bench.corner.vdd
    c, q = pulse.control, pulse.control.lower()
    sh_r = shape["rise"]
    seq, pre = bench.start(pulse.steps)
    t0 = pre + B.T0
    pts, t50, t_end = B.stimulus(inputs, seq, dict(pulse.vector, **{c: 0}), t0, sc, vdd, shape)
    lines = [f"alter @v{p.lower()}[pwl] = {B.pwl(pts[p] + [(1e4, pts[p][-1][1])])}" for p in inputs if p != c]
    lines.append(f"alter @vf{q}[pwl] = {B.pwl(pts[c] + [(1e4, pts[c][-1][1])])}")
    te = [f"let te{k} = {t50:.6g}e-9 + $width + {tn * sc:.6g}e-9" for k, (tn, _) in enumerate(sh_r)]
    edge = " ".join(f"$&te{k} {vdd * lv:.6g}" for k, (_, lv) in enumerate(sh_r))
    step = B.TSTEP_PER_SLEW * sc
    test = te + [f"let x = {t50:.6g}e-9 + $width + {(1 - sh_r[0][0]) * sc + SETTLE + 1.0:.6g}e-9",
                 'set tstop = "$&x"', "let x = x - 1e-11", 'set tend = "$&x"',
                 f"alter @vr{q}[pwl] = [ 0 0 {edge} 1e4n {vdd:.6g} ]",
                 f"tran {step:.6g}n $tstop 0 {B.TMAX:g}n",
                 "meas tran yend find v(y) at=$tend"]
    if pulse.forced:
        metric, ok = f"yend - {(1 - GLITCH) * vdd:.6g}", f"(yend gt {(1 - GLITCH) * vdd:.6g})"
    else:
        metric, ok = f"{GLITCH * vdd:.6g} - yend", f"(yend lt {GLITCH * vdd:.6g})"
    return lines, test, metric, ok, t50


def characterise_pulse(bench, inputs, pulse, slews, load, shape):
    """{i: min pulse width (ns)} at control slew i: the narrowest low pulse
    (50% to 50%) after which Y keeps the forced value."""
    lines = bench.header(inputs, envelope=pulse.control, y0=pulse.y) + B.CONTROL + [f"alter CL {load}p"]
    for i, sc in enumerate(slews):
        setup, test, metric, _, _ = _pulse_test(bench, inputs, pulse, sc, shape)
        # from a pulse that stops short of half swing to one of 2 ns beyond
        # its edges, which forces every cell here at every corner
        lines += setup + [f"set flo = {-1.5 * sc:.6g}e-9", f"set fhi = {2.0 + sc:.6g}e-9"]
        # from the widths before: the last one, then a straight line through two
        guess = _predict("wv", 0, i, [0], slews) if i >= 2 else ("$wv_0_0" if i else None)
        _search(lines, "width", test, metric, "w", secant=False, tol=tolerance(sc, 0), guess=guess)  # Y flips or not
        lines += [f"set wv_0_{i} = $wb", f"echo \"RES {i} $wb $badw\""]
    out = {}
    for i, w, bad in _run(bench, f"pulse_{pulse.key}", lines):
        if float(bad) != 0:
            raise LinkMullerError(f"{bench.cell} {pulse.key} at slew {i}: the pulse width is not inside the "
                                  f"search range; see pulse_{pulse.key}.log")
        out[int(i)] = float(w) * 1e9
    return out


def pulse_outcomes(bench, inputs, pulse, sc, load, shape, widths):
    """[Y kept the forced value] for each pulse width (ns): the check of a table value."""
    lines = bench.header(inputs, envelope=pulse.control, y0=pulse.y) + B.CONTROL + [f"alter CL {load}p"]
    setup, test, _, ok, _ = _pulse_test(bench, inputs, pulse, sc, shape)
    lines += setup
    for k, w in enumerate(widths):
        lines += [f"set width = {w * 1e-9:.6g}"] + test + [f"let a = {ok}", f'echo "RES {k} $&a"', "destroy all"]
    rows = _run(bench, f"pulse_outcome_{pulse.key}", lines)
    return [float(a) > 0.5 for _, a in sorted(rows, key=lambda r: int(r[0]))]
