"""What every design of ours shares on its way through OpenROAD-flow-scripts
(platform ihp-sg13g2, out of tree): the run itself, the figures read back
from its logs and results, OpenROAD and OpenSTA scripts, SDF for Icarus, and
the kit's Verilog models in a form Icarus accepts."""
import os
import re
import shutil
import subprocess
import time

from . import rcx, spec
from ..characterisation.bench import kit_liberty
from ..errors import LinkMullerError
from ..technology import kit_file
from ..views import liberty

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PLATFORM = "ihp-sg13g2"


def flow_home():
    home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not os.path.exists(os.path.join(home, "Makefile")):
        raise LinkMullerError(f"no OpenROAD-flow-scripts at FLOW_HOME={home}")
    return home


def jobs():
    return len(os.sched_getaffinity(0))


def results(work, top):
    return os.path.join(work, "results", PLATFORM, top, "base")


def logs(work, top):
    return os.path.join(work, "logs", PLATFORM, top, "base")


def run_cmd(cmd, cwd, log, env=None, timeout=3600):
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, env=env, timeout=timeout)
    return p.returncode


def flow(config, top, work, lib_dir, make_vars=(), log=print, cores=None):
    """Verilog to 6_final.gds with config (a config.mk of ours); lib_dir holds
    the built link_muller.gds.  make_vars: extra NAME=value for the flow."""
    t0 = time.time()
    os.makedirs(work, exist_ok=True)
    if not os.path.exists(os.path.join(lib_dir, "link_muller.gds")):
        raise LinkMullerError(f"{lib_dir}/link_muller.gds missing: run `make` first")
    env = dict(os.environ, TMPDIR="/tmp")
    cmd = ["make", "-f", os.path.join(flow_home(), "Makefile"), f"DESIGN_CONFIG={config}",
           f"WORK_HOME={os.path.abspath(work)}", f"LM_ROOT={ROOT}", f"LM_LIB={os.path.abspath(lib_dir)}",
           f"NUM_CORES={cores or jobs()}", *make_vars]
    rc = run_cmd(cmd, work, os.path.join(work, "orfs.log"), env)
    gds = os.path.join(results(work, top), "6_final.gds")
    if rc != 0 or not os.path.exists(gds):
        raise LinkMullerError(f"ORFS failed on {top} (exit {rc}); see {work}/orfs.log")
    log(f"{top:14s} orfs         6_final.gds  {time.time() - t0:.1f} s")
    return gds


def route_violations(work, top):
    """The detailed router's violation count at the end of routing."""
    return violations_in(open(os.path.join(logs(work, top), "5_2_route.log")).read())


def violations_in(text):
    """The last violation count a detailed router's log gives."""
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", text)
    if not counts:
        raise LinkMullerError("the detailed router's log holds no violation count")
    return int(counts[-1])


def instances(netlist):
    """{instance: master} of the kit's cells and ours in a Verilog netlist."""
    return {m.group(2): m.group(1) for m in
            re.finditer(r"^\s*(sg13g2_\w+|lm_\w+)\s+(\S+)\s*\(", open(netlist).read(), re.M)}


def cells_used(work, top):
    """{master: count} of the routed netlist (fill cells are not in it)."""
    used = {}
    for master in instances(os.path.join(results(work, top), "6_final.v")).values():
        used[master] = used.get(master, 0) + 1
    return used


def design_area(work, top):
    """(um2, % of the core) as ORFS's final report step states it."""
    path = os.path.join(logs(work, top), "6_report.log")
    m = re.search(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", open(path).read())
    if not m:
        raise LinkMullerError(f"no design area in {path}")
    return float(m.group(1)), float(m.group(2))


def _tcl(tool, script, run_dir, name):
    """Run a Tcl script in openroad or sta; (exit code, log text, log path)."""
    if shutil.which(tool) is None:
        raise LinkMullerError(f"{tool} not found on PATH")
    os.makedirs(run_dir, exist_ok=True)
    path = os.path.join(run_dir, name + ".tcl")
    with open(path, "w") as f:
        f.write(script)
    log = os.path.join(run_dir, name + ".log")
    rc = run_cmd([tool, "-no_init", "-no_splash", "-exit", path], run_dir, log)
    return rc, open(log).read(), log


def openroad(script, run_dir, name):
    rc, text, log = _tcl("openroad", script, run_dir, name)
    if rc != 0:
        raise LinkMullerError(f"openroad {name} failed; see {log}")
    return text


def sta(script, run_dir, name):
    """OpenSTA on a script; its log, or an error if it reported one or did
    not exit cleanly."""
    rc, text, log = _tcl("sta", script, run_dir, name)
    if rc != 0 or re.search(r"^Error", text, re.M):
        raise LinkMullerError(f"OpenSTA {name} failed (exit {rc}); see {log}")
    return text


def lib_files(corner, ours=True):
    """The Liberty files a netlist of the kit's cells (and ours) needs."""
    return [kit_liberty(corner)] + ([os.path.join(ROOT, "library", liberty.file_name(corner))] if ours else [])


def sdf_script(work, top, sdc, run_dir, corner="typ", ours=True, rename=False, spef=None):
    """The OpenROAD script of sdf(); returns (script, sdf, netlist, spef)."""
    out = os.path.join(run_dir, f"{top}_{corner}.sdf")
    netlist = os.path.join(results(work, top), "6_final.v")
    reads = "".join(f"read_liberty {p}\n" for p in lib_files(corner, ours))
    script = f"{reads}read_db {results(work, top)}/6_final.odb\n"
    if rename:
        netlist = os.path.join(run_dir, f"{top}_gls.v")
        spef = os.path.join(run_dir, rcx.spef_name(top, spec.rc_of(corner)))
        script += ("foreach i [[ord::get_db_block] getInsts] {\n"
                   "  set n [$i getName]\n"
                   "  if {[regexp {[^A-Za-z0-9_]} $n]} { $i rename [regsub -all {[^A-Za-z0-9_]} $n _] }\n"
                   "}\n"
                   f"write_verilog {netlist}\n" + rcx.script(spec.rc_of(corner), spef))
    elif spef is None:
        raise LinkMullerError(f"SDF of {top}: no SPEF at {corner}'s RC corner given")
    script += (f"read_spef {spef}\nread_sdc {sdc}\n"
               f"write_sdf -divider . -include_typ {out}\n")
    return script, out, netlist, spef


def sdf(work, top, sdc, run_dir, corner="typ", ours=True, rename=False, spef=None):
    """SDF of the routed design at corner from its parasitics at the RC
    corner flows/spec.toml pairs with it (spef, extracted beforehand, or
    extracted here when renaming); returns (sdf, netlist, spef), the netlist
    and SPEF that go with it.  rename: flattened
    hierarchical instance names (escaped, with dots) become plain identifiers,
    since Icarus's $sdf_annotate cannot find escaped names and OpenSTA's
    read_vcd finds pins by the simulation's instance names; the parasitics are
    then extracted here from the renamed design, so that the SPEF carries the
    same names.  The routed result is untouched."""
    script, out, netlist, spef = sdf_script(work, top, sdc, run_dir, corner, ours, rename, spef)
    openroad(script, run_dir, f"sdf_{top}_{corner}")
    # -include_typ leaves the header's VOLTAGE/PROCESS/TEMPERATURE as min::max,
    # which Icarus refuses ("Chosen value not defined"): one value for all three.
    text = open(out).read()
    text = re.sub(r"\((VOLTAGE|PROCESS|TEMPERATURE) (\"?)([-\d.]+)::([-\d.]+)(\"?)\)",
                  lambda m: f"({m.group(1)} {m.group(2)}{m.group(3)}:{m.group(3)}:{m.group(4)}{m.group(5)})", text)
    with open(out, "w") as f:
        f.write(text)
    return out, netlist, spef


def kit_models(run_dir):
    """A scratch copy of the kit's Verilog models that Icarus accepts (it
    rejects their `ifnone` edge-sensitive specify paths, which are dropped;
    the kit's file itself is not touched), and the kit's UDPs."""
    src = kit_file("libs.ref", "sg13g2_stdcell", "verilog", "sg13g2_stdcell.v")
    out = os.path.join(run_dir, "sg13g2_stdcell_icarus.v")
    text = open(src).read()
    text, n = re.subn(r"^\s*ifnone\s*\n?\s*\(.*?\)\s*=\s*\(.*?\);\s*$", "", text, flags=re.M)
    if not n:
        raise LinkMullerError(f"no ifnone path found in {src}: has the kit's model changed?")
    os.makedirs(run_dir, exist_ok=True)
    with open(out, "w") as f:
        f.write(text)
    return [out, kit_file("libs.ref", "sg13g2_stdcell", "verilog", "sg13g2_udp.v")]
