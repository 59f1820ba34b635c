"""The proof: the dual-rail early-output adders of flows/adder/ in Icarus on
our models, and lm_adder8 (or lm_adder32) placed and routed twice from the
same RTL, with our C-elements and with the kit alone, each then simulated
with SDF on its routed netlist, timed by OpenSTA and its power estimated
from the simulation's activity.  One progress line per step."""
import os
import re
import threading
import time

from . import orfs as O
from . import spec, sta_loops
from .orfs import ROOT
from ..errors import LinkMullerError

DIR = os.path.join(ROOT, "flows", "adder")
RTL = os.path.join(DIR, "lm_adder.v")
KIT_C2 = os.path.join(DIR, "lm_c2_kit.v")      # lm_c2_1 as the loop Yosys makes of kit gates
CONFIG = os.path.join(DIR, "config.mk")
SDC = os.path.join(DIR, "constraint.sdc")
TB = os.path.join(ROOT, "tests", "cases", "lm_adder_tb.v")
OUR_MODELS = os.path.join(ROOT, "library", "link_muller.v")
VARIANTS = ("ours", "kit")
SIZES = {8: "lm_adder8", 32: "lm_adder32"}
WORDS = 1000
(CORNER,) = spec.load()["sta"]["adder"]["corners"]     # OpenSTA, SDF and power at one corner


def top(bits):
    if bits not in SIZES:
        raise LinkMullerError(f"no adder of {bits} bits: choose one of {sorted(SIZES)}")
    return SIZES[bits]


# ------------------------------------------------------------- simulation
def simulate(run_dir, design, tag, bits=8, words=WORDS, sdf=None, vcd=None, gls=False):
    """The test bench on design (Verilog files: the DUT and the models it
    needs besides the kit's).  Returns {'passed', 'lines', 'fwd_worst',
    'fwd_mean', 'sp_worst', 'sp_mean' (ns), 'span_ns', 'words'}."""
    os.makedirs(run_dir, exist_ok=True)
    vvp = os.path.join(run_dir, f"{tag}.vvp")
    args = ["iverilog", "-g2005", "-o", vvp, f"-DDUT={top(bits)}",
            f"-Plm_adder_tb.N={bits}", f"-Plm_adder_tb.WORDS={words}"]
    if gls:
        args.append("-DGLS")
    if sdf:
        args += ["-gspecify", "-ginterconnect", f"-DSDF=\"{sdf}\""]
    if vcd:
        args.append(f"-DVCD=\"{vcd}\"")
    log = os.path.join(run_dir, f"{tag}.log")
    if O.run_cmd(args + [TB, *design, *O.kit_models(run_dir)], run_dir, log) != 0:
        raise LinkMullerError(f"iverilog failed on the adder test bench ({tag}); see {log}")
    O.run_cmd(["vvp", "-n", vvp], run_dir, log)
    text = open(log).read()
    lines = [ln for ln in text.splitlines() if not ln.startswith(("SDF WARNING", "VCD"))]
    out = {"lines": lines[-6:], "first_fail": next((ln for ln in lines if ln.startswith("FAIL")), None)}
    # an SDF that Icarus could not apply fails the run as surely as a wrong sum
    out["passed"] = bool(re.search(r"^PASS \d+ words", text, re.M)) and "FAIL" not in text \
        and "SDF ERROR" not in text and (gls or "UNITS SBFA" in text)
    m = re.search(r"^LATENCY forward worst (\S+) mean (\S+) ns; spacer worst (\S+) mean (\S+) ns", text, re.M)
    w = re.search(r"^WORDS (\d+) in (\S+) ns", text, re.M)
    if m and w:
        out.update(fwd_worst=float(m.group(1)), fwd_mean=float(m.group(2)), sp_worst=float(m.group(3)),
                   sp_mean=float(m.group(4)), words=int(w.group(1)), span_ns=float(w.group(2)))
    return out


def rtl_design(variant="ours", rtl=RTL):
    return [rtl, OUR_MODELS if variant == "ours" else KIT_C2]


# The C-elements of the RTL, each a place a mutant puts a plain gate.
C_INSTANCES = ("c_d0", "c_e1", "c_e0", "c_d1")
SUM_USERS = {"sbfa.sum": ("lm_sbfa", "sum"), "dbfa.sum0": ("lm_dbfa", "sum0"), "dbfa.sum1": ("lm_dbfa", "sum1")}


def mutant(run_dir, where, inst, gate):
    """A copy of the RTL in which one C-element (instance inst of the lm_sum
    that the module and instance `where` names use) is a plain AND or OR."""
    if where not in SUM_USERS or inst not in C_INSTANCES or gate not in ("and", "or"):
        raise LinkMullerError(f"no such mutant: {where} {inst} {gate}")
    text = open(RTL).read()
    body = re.search(r"^module lm_sum \(.*?^endmodule\n", text, re.M | re.S).group(0)
    line = re.search(rf"^\s*lm_c2_1 {inst} \(.*$", body, re.M).group(0)
    mut = body.replace("module lm_sum (", "module lm_sum_mut (").replace(
        line, line.replace("lm_c2_1", f"lm_mut_{gate}"))
    module, sum_inst = SUM_USERS[where]
    mod = re.search(rf"^module {module} \(.*?^endmodule\n", text, re.M | re.S).group(0)
    use = re.search(rf"^(\s*)lm_sum\s+{sum_inst} \(", mod, re.M)
    text = text.replace(mod, mod.replace(use.group(0), f"{use.group(1)}lm_sum_mut {sum_inst} ("))
    text += (f"\n{mut}\nmodule lm_mut_{gate} (input A, B, output Y);\n"
             f"    assign Y = A {'&' if gate == 'and' else '|'} B;\nendmodule\n")
    os.makedirs(run_dir, exist_ok=True)
    path = os.path.join(run_dir, f"lm_adder_{where.replace('.', '_')}_{inst}_{gate}.v")
    with open(path, "w") as f:
        f.write(text)
    return path


# ------------------------------------------------------------------- flow
def work_of(work, variant):
    return os.path.join(work, variant)


def flow(work, lib_dir, variant, bits=8, log=print, cores=None):
    if variant not in VARIANTS:
        raise LinkMullerError(f"variant {variant}: choose one of {VARIANTS}")
    return O.flow(CONFIG, top(bits), work_of(work, variant), lib_dir,
                  make_vars=[f"LM_VARIANT={variant}", f"LM_ADDER={top(bits)}"], log=log, cores=cores)


def _load(netlist, spef, bits, variant):
    """OpenSTA commands that load a routed adder at CORNER (spef: its
    parasitics at the RC corner the spec pairs with CORNER)."""
    reads = "".join(f"read_liberty {p}\n" for p in O.lib_files(CORNER, variant == "ours"))
    return f"{reads}read_verilog {netlist}\nlink_design {top(bits)}\nread_spef {spef}\nread_sdc {SDC}\n"


# After the loops, the arcs OpenSTA disabled to break them and the worst path.
REPORT = (sta_loops.script() + "puts DISABLED\nreport_disabled_edges\nputs WORST\n"
          "report_checks -path_delay max -format full -digits 4\nputs END_WORST\n")


def sta_script(netlist, spef, bits, variant):
    """The OpenSTA script of sta()."""
    return _load(netlist, spef, bits, variant) + REPORT


def sta(netlist, spef, bits, run_dir, variant):
    """OpenSTA at CORNER on the routed netlist with its parasitics: the
    worst input-to-output path, the loops its levelizer found, and the arcs
    it disabled to break them (default loop breaking: OpenSTA cuts where it
    likes)."""
    text = O.sta(sta_script(netlist, spef, bits, variant), run_dir, f"sta_{variant}")
    return read_sta(text, f"{run_dir}/sta_{variant}.log", O.instances(netlist))


def read_sta(text, log, master):
    """sta()'s figures from OpenSTA's output of REPORT (master: {instance:
    cell}); a section missing or a line not read is an error."""
    loops = len(sta_loops.read(text, log))
    marks = [f"\n{m}\n" for m in ("DISABLED", "WORST", "END_WORST")]
    if [text.count(m) for m in marks] != [1, 1, 1] or sorted(marks, key=text.index) != marks:
        raise LinkMullerError(f"OpenSTA's report lacks its DISABLED, WORST and END_WORST sections in order; see {log}")
    dis = text[text.index(marks[0]) + len(marks[0]):text.index(marks[1])].splitlines()
    unread = [ln for ln in dis if ln.strip() and len(ln.split()) != 4]
    if unread:
        raise LinkMullerError(f"OpenSTA's disabled edges: unread line {unread[0]!r}; see {log}")
    disabled = [ln.split() for ln in dis if ln.strip().endswith(" loop")]
    worst = text[text.index(marks[1]) + len(marks[1]):text.index(marks[2])]
    arr = re.search(r"^\s*([\d.]+)\s+data arrival time", worst, re.M)
    start = re.search(r"^Startpoint: (\S+)", worst, re.M)
    end = re.search(r"^Endpoint: (\S+)", worst, re.M)
    if not (arr and start and end):
        raise LinkMullerError(f"OpenSTA reported no input-to-output path; see {log}")
    cells = re.findall(r"^\s+[\d.]+\s+[\d.]+ [v^] \S+/\w+ \((\w+)\)", worst, re.M)
    disabled = [[d[0], master.get(d[0], "?"), d[1], d[2]] for d in disabled]
    return {"loops": loops, "disabled": disabled, "worst_ns": float(arr.group(1)),
            "start": start.group(1), "end": end.group(1), "path_cells": cells, "path": worst}


def power_script(netlist, spef, bits, vcd, variant):
    """The OpenSTA script of power()."""
    return (_load(netlist, spef, bits, variant) +
            f"read_vcd -scope lm_adder_tb/dut {vcd}\nreport_activity_annotation\nreport_power -digits 6\n")


def power(netlist, spef, bits, vcd, run_dir, variant):
    """Total power (W) at CORNER from the gate-level simulation's activity
    (OpenSTA read_vcd, every pin annotated)."""
    text = O.sta(power_script(netlist, spef, bits, vcd, variant), run_dir, f"power_{variant}")
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    un = re.search(r"^unannotated\s+(\d+)", text, re.M)
    if not m or not un:
        raise LinkMullerError(f"OpenSTA reported no power; see {run_dir}/power_{variant}.log")
    if int(un.group(1)):
        raise LinkMullerError(f"{un.group(1)} pins without activity from the simulation; "
                              f"see {run_dir}/power_{variant}.log")
    return {"total_w": float(m.group(4)), "leakage_w": float(m.group(3))}


def run_variant(work, lib_dir, variant, bits=8, log=print, cores=None):
    """P&R, checks and figures of one variant."""
    t_all = time.time()
    name = f"{top(bits)}/{variant}"
    out = {}
    flow(work, lib_dir, variant, bits, log=lambda *_: None, cores=cores)
    w = work_of(work, variant)
    out["route_violations"] = O.route_violations(w, top(bits))
    out["cells"] = O.cells_used(w, top(bits))
    out["area"] = O.design_area(w, top(bits))
    log(f"{name:18s} orfs       {out['route_violations']} violations, {sum(out['cells'].values())} cells, "
        f"{out['area'][0]:.0f} um2  {time.time() - t_all:.1f} s")
    t0 = time.time()
    gdir = os.path.join(w, "gls")
    sdf, netlist, spef = O.sdf(w, top(bits), SDC, gdir, CORNER, ours=variant == "ours", rename=True)
    vcd = os.path.join(gdir, f"{top(bits)}.vcd")
    design = [netlist] + ([OUR_MODELS] if variant == "ours" else [])
    out["gls"] = simulate(gdir, design, "gls", bits, sdf=sdf, vcd=vcd, gls=True)
    log(f"{name:18s} gls        {'PASS' if out['gls']['passed'] else 'FAIL'} (routed netlist, {CORNER} SDF)"
        f"  {time.time() - t0:.1f} s")
    t0 = time.time()
    out["sta"] = sta(netlist, spef, bits, gdir, variant)
    out["power"] = power(netlist, spef, bits, vcd, gdir, variant)
    os.remove(vcd)                                   # a waveform: large, and read once
    log(f"{name:18s} sta/power  worst {out['sta']['worst_ns']:.3f} ns, {out['sta']['loops']} loops; "
        f"{out['power']['total_w'] * 1e6:.1f} uW  {time.time() - t0:.1f} s")
    out["seconds"] = time.time() - t_all
    return out


def run(work, lib_dir, bits=8, log=print):
    """The Icarus proof on the RTL, then both variants side by side (each on
    half the cores)."""
    t_all = time.time()
    work, lib_dir = os.path.abspath(work), os.path.abspath(lib_dir)
    out = {"bits": bits, "rtl": {}}
    for v in VARIANTS:
        t0 = time.time()
        out["rtl"][v] = simulate(os.path.join(work, "rtl"), rtl_design(v), f"rtl_{v}", bits)
        log(f"{top(bits) + '/' + v:18s} rtl        {'PASS' if out['rtl'][v]['passed'] else 'FAIL'} "
            f"(units, {WORDS} words, zero delay)  {time.time() - t0:.1f} s")
    cores = max(1, O.jobs() // 2)
    res, err = {}, {}

    def one(v):
        try:
            res[v] = run_variant(work, lib_dir, v, bits, log, cores)
        except Exception as e:                      # re-raised below, in the caller's thread
            err[v] = e
    threads = [threading.Thread(target=one, args=(v,)) for v in VARIANTS]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    if err:
        raise next(iter(err.values()))
    out.update(res)
    out["seconds"] = time.time() - t_all
    return out


# ----------------------------------------------------------------- report
def figures(v):
    """The row of one variant: the report's figures, all as measured."""
    g = v["gls"]
    ours = sum(n for c, n in v["cells"].items() if c.startswith("lm_"))
    return {"area": v["area"][0], "cells": sum(v["cells"].values()), "ours": ours,
            "kit": sum(v["cells"].values()) - ours, "fwd_sim": g["fwd_worst"], "fwd_sta": v["sta"]["worst_ns"],
            "spacer": g["sp_worst"], "fwd_mean": g["fwd_mean"], "sp_mean": g["sp_mean"],
            # average power over the simulated words, each a word and a spacer
            "energy_pj": v["power"]["total_w"] * g["span_ns"] * 1e-9 / g["words"] * 1e12}


def report(out, path):
    """reports/adder.md (or adder32.md) from run()'s figures."""
    t = top(out["bits"])
    f = {v: figures(out[v]) for v in VARIANTS}
    rows = [("design area (um2)", "area", "{:.0f}"), ("cells", "cells", "{}"),
            ("our cells (lm_c2_1)", "ours", "{}"), ("kit cells", "kit", "{}"),
            ("forward latency, SDF simulation, worst of the words (ns)", "fwd_sim", "{:.3f}"),
            ("forward latency, SDF simulation, mean (ns)", "fwd_mean", "{:.3f}"),
            ("forward latency, OpenSTA worst input-to-output path (ns)", "fwd_sta", "{:.3f}"),
            ("spacer latency, SDF simulation, worst (ns)", "spacer", "{:.3f}"),
            ("spacer latency, SDF simulation, mean (ns)", "sp_mean", "{:.3f}"),
            ("energy per word and spacer (pJ)", "energy_pj", "{:.3f}")]
    L = [f"# {t}: our C-elements against the kit alone", "",
         f"Regenerated by `make {'adder' if out['bits'] == 8 else 'adder32'}` ({time.strftime('%Y-%m-%d')}, "
         f"{out['seconds'] / 60:.1f} min on {O.jobs()} cores). `flows/adder/lm_adder.v` "
         "(dual-rail early-output SBFAs and DBFAs after the reference paper, section 3) through "
         "OpenROAD-flow-scripts twice from the same RTL (`flows/adder/config.mk`): **ours** with "
         "`lm_c2_1`, **kit** with `flows/adder/lm_c2_kit.v` (`assign y = a&b | y&(a|b)`, which Yosys "
         "maps to a loop of kit gates). Same die, core, placement density, SDC, typical corner.", "",
         "| figure | ours | kit only | ours / kit |", "|---|---|---|---|"]
    for label, key, fmt in rows:
        a, b = f["ours"][key], f["kit"][key]
        ratio = f"{a / b:.2f}" if a > 0 and b > 0 else "-"     # no ratio of signed (early) figures
        L.append(f"| {label} | {fmt.format(a)} | {fmt.format(b)} | {ratio} |")
    L += ["", "How each figure is measured:", "",
          f"- Test bench `tests/cases/lm_adder_tb.v`, {WORDS} random words with a spacer between every two, "
          "input rails in a random order with random gaps; on the RTL with our models (and with the "
          "kit-only loop) first, with the SBFA and DBFA checked against equations (1)-(10), then on each "
          f"routed netlist with SDF ({CORNER}, parasitics extracted from the routed layout with the kit's "
          f"`{os.path.basename(spec.rules(spec.rc_of(CORNER)))}`, the RC corner `flows/spec.toml` pairs "
          "with it). Results: "
          + "; ".join(f"RTL {v} {'pass' if out['rtl'][v]['passed'] else 'FAIL'}" for v in VARIANTS) + "; "
          + "; ".join(f"routed {v} {'pass' if out[v]['gls']['passed'] else 'FAIL'}" for v in VARIANTS) + ".",
          "- Forward latency (simulation): from the last input rail of a word to the last output rail "
          "valid. Spacer latency: from the last input rail back at 0 to the last output rail back at 0 "
          "(negative when the outputs reset before the last input does: early reset).",
          "- OpenSTA: the worst path from an input to an output (virtual clock, zero I/O delays) on the "
          "routed netlist with its SPEF.",
          "- Energy: OpenSTA's `report_power` with every pin's activity from the simulation's VCD "
          "(`read_vcd`), times the simulated time, over the words.",
          "- Routing: " + "; ".join(f"{v} {out[v]['route_violations']} detailed-route violations"
                                   for v in VARIANTS) + ".", ""]
    for v in VARIANTS:
        s = out[v]["sta"]
        L += [f"## OpenSTA, {v}", "",
              f"Worst path {s['start']} -> {s['end']}, {s['worst_ns']:.3f} ns, through "
              + ", ".join(dict.fromkeys(s["path_cells"])) + "."]
        if s["loops"]:
            kinds = {}
            for inst, cell, a, y in s["disabled"]:
                kinds.setdefault(f"{cell} {a}->{y}", []).append(inst)
            L.append(f"OpenSTA found {s['loops']} combinational loops (two in each gate-built C-element) "
                     f"and broke them itself, disabling {len(s['disabled'])} arcs: "
                     + "; ".join(f"{k} x{len(v)} ({', '.join(v[:3])}{', ...' if len(v) > 3 else ''})"
                                 for k, v in sorted(kinds.items()))
                     + ". A path through a cut arc is not timed at all.")
        else:
            L.append("No combinational loop and no disabled arc: the state is inside `lm_c2_1`, "
                     "whose Liberty arcs A->Y and B->Y OpenSTA times.")
        L.append("")
    cells = sorted(set(out["ours"]["cells"]) | set(out["kit"]["cells"]))
    L += ["## Cells", "", "| cell | ours | kit only |", "|---|---|---|"]
    for c in cells:
        L.append(f"| {c} | {out['ours']['cells'].get(c, 0)} | {out['kit']['cells'].get(c, 0)} |")
    L.append("")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(L))
