"""Extracted netlist (ngspice) against the Verilog model (Icarus) on the same
input sequence: one input changes per step, Y is compared once settled."""
import os
import random
import shutil
import subprocess

from .. import corners
from ..characterisation import bench as B
from ..errors import LinkMullerError
from .gates import MODEL_MISMATCH, Y_HIGH, Y_LOW

PERIOD = 2.0      # ns per step: long enough to settle at the slow corner with LOAD
EDGE = 0.05       # ns input edges
LOAD = 0.010      # pF on Y
# Only settled values are compared, so the step is left to ngspice's error
# control (the PWL corners are breakpoints) at ngspice's defaults (reltol
# 1e-3, trtol 7): against a 10 ps step the settled Y of a 240-step run moved
# by under 0.1 mV (at a tenth of the time), and against the characterisation's
# setting (trtol 1) with reltol 3e-4 by under 10 uV (lm_c2r_1, tt; a third
# less time than that setting at reltol 1e-3).
TSTEP, TMAX, RELTOL, SOLVER = 0.05, 2.0, 1e-3, "method=gear"


def hold_cases(cell):
    """(vector, y) pairs where the cell holds: the output depends on the state."""
    out = []
    for v, y, _ in B.stable_states(cell):
        flip = cell.next_state(v, 1 - y)
        if flip != y:          # the other state is stable too: a hold case
            out.append((B._vec_key(v), y))
    return out


def coverage(cell, seq):
    """Set of (vector, Y before it) that the sequence applies (seq starts on a
    vector that forces Y): each is one row of the cell's truth table."""
    seen = set()
    y = None
    for v in seq:
        if y is not None:
            seen.add((B._vec_key(v), y))
        n0, n1 = cell.next_state(v, 0), cell.next_state(v, 1)
        y = n0 if n0 == n1 else (cell.next_state(v, y) if y is not None else None)
    return seen


def truth_table(cell):
    """Every (vector, Y before) reachable by single-input changes: the rows that
    must be exercised, hold cases and forced cases alike."""
    rows = set()
    for w, y, _ in B.stable_states(cell):
        for p in cell.inputs:
            rows.add((B._vec_key(dict(w, **{p: 1 - w[p]})), y))
    return rows


def make_sequence(cell, steps=240, seed=1):
    """A random walk, one input toggled per step, from all-zero; then extended
    until every row of the truth table has been applied."""
    rng = random.Random(seed)
    v = {p: 0 for p in cell.inputs}
    seq = [dict(v)]
    while len(seq) < steps:
        p = rng.choice(cell.inputs)
        v[p] ^= 1
        seq.append(dict(v))
    for vec, y in sorted(truth_table(cell) - coverage(cell, seq)):
        target = dict(vec)
        for p in cell.inputs:      # a stable neighbour state (w, y) one flip away
            w = dict(target, **{p: 1 - target[p]})
            if cell.next_state(w, y) == y and B._path_to(cell, w, y):
                break
        path = B._path_to(cell, w, y)
        cur = dict(seq[-1])
        for q in cell.inputs:      # walk to the path's forcing start
            if cur[q] != path[0][q]:
                cur[q] = path[0][q]
                seq.append(dict(cur))
        seq += [dict(x) for x in path[1:]] + [target]
    return seq


def write_sequence(cell, seq, path):
    with open(path, "w") as f:
        f.write(f"# {cell.name}: one line per step ({PERIOD} ns), inputs {' '.join(cell.inputs)}\n")
        for v in seq:
            f.write(" ".join(str(v[p]) for p in cell.inputs) + "\n")


def read_sequence(cell, path):
    seq = []
    for ln in open(path):
        if ln.strip() and not ln.startswith("#"):
            seq.append(dict(zip(cell.inputs, (int(x) for x in ln.split()))))
    return seq


def spice_run(subject, corner, seq, run_dir):
    """Y (0/1, or None if not settled) at the end of every step."""
    b = subject.bench(corner, run_dir)
    vdd = b.corner.vdd
    body = [ln for ln in b.header(subject.inputs, reltol=RELTOL, solver=SOLVER) if not ln.startswith("CL")]
    for p in subject.inputs:
        pts = [(0.0, vdd * seq[0][p])]
        for k in range(1, len(seq)):
            if seq[k][p] != seq[k - 1][p]:
                t = k * PERIOD
                pts += [(t, vdd * seq[k - 1][p]), (t + EDGE, vdd * seq[k][p])]
        pts.append((len(seq) * PERIOD + 1, vdd * seq[-1][p]))
        body = [ln for ln in body if not ln.lower().startswith(f"v{p.lower()} ")]
        body.append(f"V{p.lower()} {p.lower()} 0 PWL(" + " ".join(f"{t:.6g}n {x:.6g}" for t, x in pts) + ")")
    body.append(f"CL y 0 {LOAD}p")
    ctl = B.CONTROL + [f"tran {TSTEP}n {len(seq) * PERIOD:.6g}n 0 {TMAX}n"]
    for k in range(len(seq)):
        ctl += [f"meas tran y{k} find v(y) at={(k + 1) * PERIOD - 0.01:.6g}n", f'echo "RES {k} $&y{k}"']
    rows = b.run("sim_vs_model", body + ctl + [".endc"])
    ys = [None] * len(seq)
    for k, val in rows:
        v = float(val)
        ys[int(k)] = logic(v, vdd)
    return ys


def logic(v, vdd):
    """A settled Y as the model's value: 1 above Y_HIGH of VDD, 0 below
    Y_LOW, else None (neither: a mismatch whatever the model says)."""
    return 1 if Y_HIGH.ok(v / vdd) else (0 if Y_LOW.ok(v / vdd) else None)


def icarus_run(cell, verilog_model, seq, run_dir):
    """Y at the end of every step from the Verilog model in Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LinkMullerError(f"{tool} not found on PATH")
    os.makedirs(run_dir, exist_ok=True)
    out = cell.outputs[0]
    tb = ["`timescale 1ns/10ps", "module tb;", f"\treg {', '.join(cell.inputs)};", f"\twire {out};",
          f"\t{cell.name} dut (" + ", ".join(f".{p}({p})" for p in [out] + list(cell.inputs)) + ");",
          "\tinitial begin"]
    for k, v in enumerate(seq):
        tb.append("\t\t" + " ".join(f"{p} = 1'b{v[p]};" for p in cell.inputs))
        tb.append(f"\t\t#{PERIOD - 0.01:.2f} $display(\"RES {k} %b\", {out});")
        tb.append("\t\t#0.01;")
    tb += ["\t\t$finish;", "\tend", "endmodule", ""]
    tbf = os.path.join(run_dir, "tb.v")
    with open(tbf, "w") as f:
        f.write("\n".join(tb))
    exe = os.path.join(run_dir, "tb.vvp")
    r = subprocess.run(["iverilog", "-o", exe, tbf, verilog_model], capture_output=True, text=True)
    if r.returncode != 0:
        raise LinkMullerError(f"iverilog failed: {r.stderr.strip()[:500]}")
    r = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True)
    ys = [None] * len(seq)
    for ln in r.stdout.splitlines():
        if ln.startswith("RES "):
            _, k, val = ln.split()
            ys[int(k)] = int(val) if val in "01" else None
    return ys


def compare(cell, seq, spice_ys, model_ys):
    """[description] of every step where the two disagree."""
    bad = []
    for k, (s, m) in enumerate(zip(spice_ys, model_ys)):
        if s is None or m is None or s != m:
            ins = " ".join(f"{p}={seq[k][p]}" for p in cell.inputs)
            bad.append(f"t={(k + 1) * PERIOD:.1f} ns {ins}: extracted Y={s} model Y={m}")
    return bad


def at_corners(cell, subject, model, seq, run_dir, names=tuple(corners.CHECK)):
    """{corner: [mismatch]}: the extracted subject in ngspice at each corner
    named against the Verilog model in Icarus (run once: it has no corner),
    each corner in a run folder of its own."""
    verilog = icarus_run(cell, model, seq, os.path.join(run_dir, "model"))
    return {c: compare(cell, seq, spice_run(subject, c, seq, os.path.join(run_dir, c)), verilog) for c in names}


def failing(by_corner, names=tuple(corners.CHECK)):
    """{corner: [mismatch]} of every corner past MODEL_MISMATCH, each judged
    on its own count: one corner past the limit fails the check whatever the
    others give.  Every corner named must have been run, and no other: a
    corner missing, unknown or without a list of mismatches is an error,
    never a pass."""
    missing = [c for c in names if c not in by_corner]
    unknown = [c for c in by_corner if c not in names]
    unread = [c for c in names if c in by_corner and not isinstance(by_corner[c], list)]
    if missing or unknown or unread:
        raise LinkMullerError("extracted against model: " + "; ".join(
            f"{what} {', '.join(cs)}" for what, cs in (("no result at", missing), ("a corner not checked:", unknown),
                                                      ("no list of mismatches at", unread)) if cs))
    return {c: by_corner[c] for c in names if not MODEL_MISMATCH.ok(len(by_corner[c]))}
