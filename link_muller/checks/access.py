"""Can the router reach every pin?  OpenROAD's detailed router (its pin
access step, as ORFS runs it before global routing) on rows of our cells,
each cell placed in both row orientations at every offset of its origin
against the Metal2 tracks, beside the kit's tracks and layers."""
import os
import re
import shutil
import subprocess

from ..errors import LinkMullerError
from ..technology import tech

DONE = "PIN_ACCESS_DONE"       # the line the script prints when pin_access returns


def platform_file(*parts):
    """A file of ORFS's ihp-sg13g2 platform: the router reads its tech LEF."""
    from ..flows.orfs import flow_home
    path = os.path.join(flow_home(), "platforms", "ihp-sg13g2", *parts)
    if not os.path.exists(path):
        raise LinkMullerError(f"ORFS platform file missing: {path}")
    return path


def placements(cells_sites, m2_pitch=0.42):
    """[(instance, cell, row, x_site)]: each cell at every origin offset against
    the Metal2 pitch, in an R0 row and in a mirrored one."""
    t = tech()
    offsets = []
    k = 0
    while True:
        off = round((k * t.site_w) % m2_pitch, 4)
        if off in offsets:
            break
        offsets.append(off)
        k += 1
    out = []
    row = 0
    for name, sites in cells_sites:
        for flip in (0, 1):
            x = 0
            for j in range(len(offsets)):
                # start every instance on a site index with the j-th offset
                while round((x * t.site_w) % m2_pitch, 4) != offsets[j]:
                    x += 1
                out.append((f"{name}_{flip}_{j}", name, row + flip, x))
                x += sites + 1
        row += 2
    return out


def run(lef, cells_pins, cells_sites, run_dir):
    """{(cell, pin)} without an access point; raises if OpenROAD fails.
    cells_pins: {cell: (inputs, outputs)}; cells_sites: [(cell, width in sites)]."""
    if shutil.which("openroad") is None:
        raise LinkMullerError("openroad not found on PATH")
    os.makedirs(run_dir, exist_ok=True)
    t = tech()
    places = placements(cells_sites)
    rows = max(p[2] for p in places) + 1
    width = max(p[3] + dict(cells_sites)[p[1]] for p in places) + 2
    # a chain: each instance's inputs on the previous one's output (no ports to place)
    insts = []
    for k, (inst, name, _, _) in enumerate(places):
        ins, outs = cells_pins[name]
        conns = [f".{p}(n{k - 1 if k else len(places) - 1})" for p in ins] + [f".{p}(n{k})" for p in outs]
        insts.append(f"  {name} {inst} ({', '.join(conns)});")
    verilog = os.path.join(run_dir, "access_top.v")
    with open(verilog, "w") as f:
        f.write("module access_top ();\n")
        f.write("".join(f"  wire n{k};\n" for k in range(len(places))))
        f.write("\n".join(insts) + "\nendmodule\n")
    margin = 5 * t.row_h
    die_w = round(width * t.site_w + 2 * margin, 3)
    die_h = round(rows * t.row_h + 2 * margin, 3)
    lines = [f"read_lef {platform_file('lef', 'sg13g2_tech.lef')}",
             f"read_lef {platform_file('lef', 'sg13g2_stdcell.lef')}",
             f"read_lef {os.path.abspath(lef)}",
             f"read_verilog {verilog}", "link_design access_top",
             f"initialize_floorplan -die_area {{0 0 {die_w} {die_h}}} "
             f"-core_area {{{margin} {margin} {die_w - margin} {die_h - margin}}} -site CoreSite",
             f"source {platform_file('make_tracks.tcl')}",
             f"set_thread_count {len(os.sched_getaffinity(0))}",
             "set block [ord::get_db_block]",
             "set rows [$block getRows]"]
    for inst, name, row, x in places:
        lines += [f"set r [lindex $rows {row}]", "set o [$r getOrigin]",
                  f"set i [$block findInst {inst}]",
                  "$i setOrient [$r getOrient]",
                  f"$i setLocation [expr [lindex $o 0] + {x} * [$r getSpacing]] [lindex $o 1]",
                  "$i setPlacementStatus PLACED"]
    # pin_access raises DRT-0073 when a pin has no access point; its code and
    # message are printed so that any other failure is seen
    lines += ["set_routing_layers -signal Metal2-Metal5", "set rc [catch {pin_access} err]",
              'puts "' + DONE + ' $rc <[string map {\\n { }} $err]>"', "exit"]
    script = os.path.join(run_dir, "access.tcl")
    with open(script, "w") as f:
        f.write("\n".join(lines) + "\n")
    r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", script], cwd=run_dir,
                       capture_output=True, text=True, timeout=600)
    log = r.stdout + r.stderr
    path = os.path.join(run_dir, "access.log")
    with open(path, "w") as f:
        f.write(log)
    if r.returncode != 0:
        raise LinkMullerError(f"openroad pin access exited with {r.returncode}; see {path}")
    return read(log, places, cells_pins, path)


def read(log, places, cells_pins, where):
    """{(cell, pin)} without an access point, from the log of run().  Nothing
    is taken for granted: pin_access must have returned, either cleanly with
    its statistics counting every instance and pin placed and none without an
    access point, or with DRT-0073 and the pins it names; any other outcome,
    or a line missing, is an error."""
    done = re.findall(rf"^{DONE} (\d+) <(.*)>$", log, re.M)
    if len(done) != 1:
        raise LinkMullerError(f"openroad pin access did not report its end once ({len(done)}); see {where}")
    rc, err = int(done[0][0]), done[0][1].strip()
    if re.search(r"\[ERROR (?!DRT-0073)", log):
        raise LinkMullerError(f"openroad pin access failed; see {where}")
    missing = set()
    for m in re.finditer(r"\[ERROR DRT-0073\] No access point for (\S+)/(\w+) \((\w+)\)", log):
        missing.add((m.group(3), m.group(2)))
    if rc != 0:
        if err != "DRT-0073" or not missing:
            raise LinkMullerError(f"openroad pin access failed ({err or 'no message'}); see {where}")
        return missing
    if err or missing:
        raise LinkMullerError(f"openroad pin access returned cleanly but reported {err!r} and "
                              f"{len(missing)} pins without access; see {where}")
    stats = {" ".join(k.split()): int(v) for k, v in re.findall(r"^#(\w[\w ]*?)\s*=\s*(\d+)$", log, re.M)}
    pins = sum(len(cells_pins[name][0]) + len(cells_pins[name][1]) for _, name, _, _ in places)
    want = {"scanned instances": len(places), "stdCellPinCnt": pins, "stdCellPinNoAp": 0}
    got = {k: stats.get(k) for k in want}
    if got != want or "Complete pin access." not in log:
        raise LinkMullerError(f"openroad pin access statistics {got}, expected {want}; see {where}")
    return missing
