"""lm_block (flows/block/) through OpenROAD-flow-scripts, out of tree, and
every check of what comes out: the router's own DRC count, the kit's DRC and
LVS on the merged GDS, OpenSTA at the three corners (each with the
parasitics of the RC corner flows/spec.toml pairs with it), and the block's
test bench on the routed netlist with SDF.  One progress line per step."""
import os
import re
import shutil
import time

from . import orfs as O
from . import rcx, spec, sta_checks, sta_loops
from .orfs import ROOT, jobs, lib_files
from ..checks import drc, lvs
from ..errors import LinkMullerError
from ..extremes import greatest, least
from ..technology import kit_file

CONFIG = os.path.join(ROOT, "flows", "block", "config.mk")
SDC = os.path.join(ROOT, "flows", "block", "constraint.sdc")
RESET_SDC = os.path.join(ROOT, "flows", "block", "reset_checks.sdc")
PULSE_SDC = os.path.join(ROOT, "flows", "block", "reset_pulse.sdc")
RTL = os.path.join(ROOT, "flows", "block", "lm_block.v")
TB = os.path.join(ROOT, "tests", "cases", "lm_block_tb.v")
TOP = "lm_block"
CORNERS = tuple(spec.load()["sta"]["block"]["corners"])
SDF_CORNER = spec.load()["sta"]["block"]["sdf_corner"]


def results(work):
    return O.results(work, TOP)


def logs(work):
    return O.logs(work, TOP)


def orfs(work, lib_dir, log=print):
    """Verilog to 6_final.gds.  lib_dir holds the built link_muller.gds."""
    return O.flow(CONFIG, TOP, work, lib_dir, log=log)


def route_violations(work):
    return O.route_violations(work, TOP)


def cells_used(work):
    return O.cells_used(work, TOP)


def design_area(work):
    return O.design_area(work, TOP)


def block_cdl(work, lib_dir, run_dir):
    """The routed block's netlist as CDL (OpenROAD's write_cdl, fillers
    included), after the kit's cell CDL and ours: what LVS compares with."""
    kit = kit_file("libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")
    ours = os.path.join(lib_dir, "link_muller.cdl")
    out = os.path.join(run_dir, "lm_block_top.cdl")
    O.openroad(f"read_db {results(work)}/6_final.odb\n"
              f"write_cdl -include_fillers -masters {{{kit} {ours}}} {out}\n", run_dir, "write_cdl")
    full = os.path.join(run_dir, "lm_block.cdl")
    with open(full, "w") as f:
        for p in (kit, ours, out):
            f.write(open(p).read() + "\n")
    return full


def check_drc(gds, run_dir):
    return drc.run(gds, TOP, run_dir, mp=jobs())


def check_lvs(gds, cdl, run_dir):
    return lvs.run(gds, cdl, TOP, run_dir, deep=True)


def spef(work, corner):
    """The block's parasitics at the RC corner the spec pairs with corner."""
    return os.path.join(work, "rcx", rcx.spef_name(TOP, spec.rc_of(corner)))


def extract(work):
    """One SPEF per RC corner that CORNERS pair with, from 6_final.odb with
    the kit's rules of that corner; {rc: path}."""
    out = {}
    for corner in CORNERS:
        rc, path = spec.rc_of(corner), spef(work, corner)
        O.openroad(f"read_db {results(work)}/6_final.odb\n" + rcx.script(rc, path),
                   os.path.dirname(path), f"rcx_{rc}")
        out[rc] = path
    return out


def sdf(work, run_dir, corner=SDF_CORNER):
    """SDF of the routed block from its extracted parasitics."""
    return O.sdf(work, TOP, SDC, run_dir, corner, spef=spef(work, corner))[0]


def sta_script(work, corner):
    """The OpenSTA script of sta()."""
    return ("set sta_dynamic_loop_breaking 1\n" + load_script(work, corner) + sta_loops.script() +
            "puts WORST\n"
            "report_checks -path_delay max -format full -digits 4\n"
            "puts END_WORST\n"
            "foreach c [get_cells -filter \"ref_name =~ lm_*\"] {\n"
            "  set pin [get_pins -of_objects $c -filter \"direction == output\"]\n"
            "  puts \"THROUGH [get_full_name $c] [get_property $c ref_name]\"\n"
            "  report_checks -path_delay max -through $pin -format end -digits 4 -unconstrained\n"
            "}\nexit\n")


def sta(work, run_dir, corner):
    """OpenSTA on the routed netlist with its parasitics at one corner (the
    SPEF of the RC corner the spec pairs with it).  Returns {'loops': [[pin,
    ...] per loop OpenSTA's levelizer found], 'through': {instance: (cell,
    arrival ns or None, endpoint)}, 'worst': text, 'spef': the SPEF read}.
    OpenSTA levelizes before it looks at set_disable_timing, so it still lists
    the handshake rings that the SDC cuts; dynamic loop breaking keeps its own
    cuts from hiding paths, and the SDC's cuts are what the search obeys."""
    text = O.sta(sta_script(work, corner), run_dir, f"sta_{corner}")
    log = os.path.join(run_dir, f"sta_{corner}.log")
    if "THROUGH" not in text:
        raise LinkMullerError(f"OpenSTA failed at {corner}; see {log}")
    loops = sta_loops.read(text, log)
    through = {}
    for blk in text.split("THROUGH ")[1:]:
        inst, cell = blk.split()[:2]
        row = re.search(r"^(\S+) \((?:output|\w+)\)\s+(\S+)\s+([\d.]+)\s", blk, re.M)
        through[inst] = (cell, float(row.group(3)) if row else None, row.group(1) if row else None)
    worst = text[text.index("WORST") + 6:text.index("END_WORST")]
    return {"loops": loops, "through": through, "worst": worst, "spef": spef(work, corner)}


# The pipeline latches: a loop through one's enable input B is a handshake
# ring, which the SDC cuts (set_disable_timing B -> Y).
LATCHES = ("lm_c2r_", "lm_c2s_")


def uncut_loops(loops, cells):
    """The loops (sta()'s lists of pins) that pass no pipeline latch's enable
    input B; cells: {instance: cell name}."""
    latches = {inst for inst, cell in cells.items() if cell.startswith(LATCHES)}
    return [loop for loop in loops if not any(p.endswith("/B") and p[:-2] in latches for p in loop)]


def load_script(work, corner):
    """The routed block read for OpenSTA at a corner: Liberty, netlist, the
    SPEF of the RC corner paired with it, the block's SDC."""
    reads = "".join(f"read_liberty {p}\n" for p in lib_files(corner))
    return (f"{reads}read_verilog {results(work)}/6_final.v\nlink_design {TOP}\n"
            f"read_spef {spef(work, corner)}\nread_sdc {SDC}\n")


def _given(**values):
    """Variables set before sourcing an SDC of ours; None keeps its default."""
    return "".join(f"set {k} {v}\n" for k, v in values.items() if v is not None)


def reset_script(work, corner="typ", rst_dly=None):
    """The OpenSTA script of reset_checks(): the README's recipe, with four
    digits.  One path for each pin (-endpoint_path_count 1) and as many per
    group as there are pins, so that none is left out whatever the design."""
    pins = ('[get_pins -of_objects [get_cells -hierarchical -filter "ref_name =~ lm_c2r_*"] -filter "name == RESET_B"] '
            '[get_pins -of_objects [get_cells -hierarchical -filter "ref_name =~ lm_c2s_*"] -filter "name == SET_B"]')
    return (load_script(work, corner) + _given(RST_DLY=rst_dly) + f"source {RESET_SDC}\n"
            f"set ends [concat {pins}]\n"
            "report_checks -to $ends -path_delay max -group_path_count [llength $ends] "
            "-endpoint_path_count 1 -digits 4\n"
            "report_checks -to $ends -path_delay min -group_path_count [llength $ends] "
            "-endpoint_path_count 1 -digits 4\n"
            "puts END\nexit\n")


def reset_checks(work, run_dir, corner="typ", rst_dly=None, tag="reset"):
    """OpenSTA's recovery and removal checks of every reset/set pin, with
    flows/block/reset_checks.sdc after the block's SDC (rst_dly: its RST_DLY,
    None for the file's default): {pin: (recovery slack, removal slack)} ns
    (None where OpenSTA reported no such check), and the report text."""
    text = O.sta(reset_script(work, corner, rst_dly), run_dir, f"{tag}_{corner}")
    log = f"{run_dir}/{tag}_{corner}.log"
    if "END" not in text:
        raise LinkMullerError(f"OpenSTA's reset checks failed; see {log}")
    found = sta_checks.read_paths(text[:text.rindex("END")], log)
    return {p: (k.get("recovery"), k.get("removal")) for p, k in found.items()}, text


# Every pin of the design: a -max_count that cuts no report short.
ALL_PINS = "[llength [get_pins -hierarchical *]]"


def pulse_script(work, corner="typ", low=None):
    """The OpenSTA script of reset_pulse_checks(): the README's recipe, with
    four digits."""
    return (load_script(work, corner) + _given(RESET_LOW=low) + f"source {PULSE_SDC}\n"
            f"report_check_types -min_pulse_width -verbose -max_count {ALL_PINS} -digits 4\n"
            "puts END\nexit\n")


def reset_pulse_checks(work, run_dir, corner="typ", low=None, tag="pulse"):
    """OpenSTA's min_pulse_width checks of every reset/set pin for a low pulse
    of `low` ns (flows/block/reset_pulse.sdc; None: its RESET_LOW): {pin:
    slack ns}, and the text."""
    text = O.sta(pulse_script(work, corner, low), run_dir, f"{tag}_{corner}")
    log = f"{run_dir}/{tag}_{corner}.log"
    if "END" not in text:
        raise LinkMullerError(f"OpenSTA's pulse checks failed; see {log}")
    found = sta_checks.read_pulses(text[:text.rindex("END")], log)
    return {p: least(k.values(), p) for p, k in found.items() if re.search(r"/(RESET_B|SET_B)$", p)}, text


def simulate(netlist, run_dir, sdf_file=None, models=None, tag="gls", ntok=200):
    """Run the block's test bench; return (passed, last lines)."""
    if shutil.which("iverilog") is None:
        raise LinkMullerError("iverilog not found on PATH")
    os.makedirs(run_dir, exist_ok=True)
    ours = models or os.path.join(ROOT, "library", "link_muller.v")
    srcs = [TB, netlist, ours]
    args = ["iverilog", "-g2005", "-o", os.path.join(run_dir, f"{tag}.vvp"), f"-Plm_block_tb.NTOK={ntok}"]
    if netlist != RTL:
        srcs += O.kit_models(run_dir)
    if sdf_file:
        args += ["-gspecify", "-ginterconnect", f"-DSDF=\"{sdf_file}\""]
    log = os.path.join(run_dir, f"{tag}.log")
    rc = O.run_cmd(args + srcs, run_dir, log)
    if rc != 0:
        raise LinkMullerError(f"iverilog failed on the {tag} test bench; see {log}")
    O.run_cmd(["vvp", "-n", os.path.join(run_dir, f"{tag}.vvp")], run_dir, log)
    text = open(log).read()
    # an SDF that Icarus could not apply fails the run as surely as a wrong token
    ok = bool(re.search(r"^PASS", text, re.M)) and "FAIL" not in text and "SDF ERROR" not in text
    return ok, [ln for ln in text.strip().splitlines() if not ln.startswith(("VCD", "SDF WARNING"))][-3:]


def run(work, lib_dir, log=print):
    """Every step; returns the figures the report and the tests read."""
    t_all = time.time()
    work, lib_dir = os.path.abspath(work), os.path.abspath(lib_dir)
    out = {}
    gds = orfs(work, lib_dir, log)
    out["route_violations"] = route_violations(work)
    out["cells"] = cells_used(work)
    out["area"] = design_area(work)
    log(f"{TOP:14s} route        {out['route_violations']} violations, {sum(out['cells'].values())} cells")
    t0 = time.time()
    out["drc"] = check_drc(gds, os.path.join(work, "drc"))
    log(f"{TOP:14s} drc          {drc.describe(out['drc'])}  {time.time() - t0:.1f} s")
    t0 = time.time()
    cdl = block_cdl(work, lib_dir, os.path.join(work, "lvs"))
    out["lvs"] = check_lvs(gds, cdl, os.path.join(work, "lvs"))
    out["cdl"] = cdl
    log(f"{TOP:14s} lvs          {'match' if out['lvs'][0] else 'MISMATCH'}  {time.time() - t0:.1f} s")
    t0 = time.time()
    out["spef"] = extract(work)
    log(f"{TOP:14s} rcx          " + ", ".join(f"{rc} {rcx.total_capacitance(p):.4f} pF"
                                               for rc, p in out["spef"].items()) + f"  {time.time() - t0:.1f} s")
    out["sta"] = {}
    for c in CORNERS:
        t0 = time.time()
        out["sta"][c] = sta(work, os.path.join(work, "sta"), c)
        log(f"{TOP:14s} sta {c:5s}    {len(out['sta'][c]['loops'])} handshake loops listed  "
            f"{time.time() - t0:.1f} s")
    t0 = time.time()
    sdf_file = sdf(work, os.path.join(work, "gls"))
    out["gls"] = simulate(os.path.join(results(work), "6_final.v"), os.path.join(work, "gls"), sdf_file)
    log(f"{TOP:14s} gls          {'PASS' if out['gls'][0] else 'FAIL'} (routed netlist, {SDF_CORNER} SDF)"
        f"  {time.time() - t0:.1f} s")
    out["seconds"] = time.time() - t_all
    return out


def report(out, path):
    """reports/block.md from run()'s figures."""
    ours = {k: v for k, v in sorted(out["cells"].items()) if k.startswith("lm_")}
    kit = {k: v for k, v in sorted(out["cells"].items()) if not k.startswith("lm_")}
    L = ["# lm_block: every cell in a routed block", "",
         f"Regenerated by `make block` ({time.strftime('%Y-%m-%d')}): `flows/block/lm_block.v` through "
         "OpenROAD-flow-scripts (platform ihp-sg13g2, `flows/block/config.mk`), then the checks below. "
         f"Whole run {out['seconds'] / 60:.1f} min on {jobs()} cores.", "",
         "| figure | value |", "|---|---|",
         f"| cells (netlist) | {sum(out['cells'].values())}: {sum(ours.values())} of ours, "
         f"{sum(kit.values())} of the kit |",
         f"| design area | {out['area'][0]:.0f} um2 ({out['area'][1]:.0f}% of the core) |",
         f"| detailed-route violations | {out['route_violations']} |",
         f"| kit DRC on 6_final.gds (full, --no_density) | {drc.describe(out['drc'])} |",
         f"| kit LVS (deep) on 6_final.gds vs write_cdl | {'match' if out['lvs'][0] else 'mismatch'} |",
         f"| gate-level test bench, routed netlist + SDF ({SDF_CORNER}) | {'pass' if out['gls'][0] else 'FAIL'}: "
         f"{out['gls'][1][0] if out['gls'][1] else ''} |", "",
         "Our cells: " + ", ".join(f"{k} x{v}" for k, v in ours.items()) + ".",
         "Kit cells: " + ", ".join(f"{k} x{v}" for k, v in kit.items()) + " (fill cells not counted).", "",
         "## Timing (OpenSTA, routed netlist with SPEF)", "",
         "Each corner reads the parasitics of the RC corner `flows/spec.toml` pairs with it, extracted "
         "by OpenRCX from 6_final.odb with the kit's rules of that RC corner (`docs/spec.md`):", "",
         "| corner | RC corner | rules | total net capacitance pF |", "|---|---|---|---|"]
    for c in CORNERS:
        rc = spec.rc_of(c)
        L.append(f"| {c} | {rc} | `{os.path.basename(spec.rules(rc))}` | "
                 f"{rcx.total_capacitance(out['spef'][rc]):.4f} |")
    L += ["", "The SDC cuts each handshake ring at the enable input (B -> Y) of the pipeline latches. "
          "OpenSTA's levelizer does not read set_disable_timing, so `check_setup -loops` still lists "
          "the rings (all of them through a latch enable, none inside a C-element); with dynamic loop "
          "breaking its own cuts hide no path. Worst path through each C-element (ns):", "",
          "| instance | cell | " + " | ".join(CORNERS) + " | endpoint |",
          "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for inst in sorted(out["sta"]["typ"]["through"]):
        cell, _, end = out["sta"]["typ"]["through"][inst]
        vals = [out["sta"][c]["through"][inst][1] for c in CORNERS]
        L.append(f"| {inst} | {cell} | " + " | ".join(f"{v:.3f}" if v is not None else "none" for v in vals)
                 + f" | {end} |")
    L += ["", "| corner | loops listed | worst C-element path ns |", "|---|---|---|"]
    for c in CORNERS:
        worst = greatest([(v[1], inst) for inst, v in out["sta"][c]["through"].items()],
                         f"path through a C-element at {c}")[0]
        L.append(f"| {c} | {len(out['sta'][c]['loops'])} | {worst:.3f} |")
    L.append("")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(L))
