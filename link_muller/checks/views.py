"""Checks on the views: LEF against the layout, OpenSTA/OpenROAD/Yosys reading
them, one Liberty arc re-simulated from scratch."""
import os
import re
import shutil
import subprocess

import klayout.db as db

from ..characterisation import bench as B
from ..characterisation import libread
from ..characterisation import race as R
from ..errors import LinkMullerError
from ..extremes import greatest
from ..technology import kit_file
from ..views import lef
from .gates import LEF_PORT, OFF_GRID


def lef_vs_layout(lef_text, layout, top, cell):
    """[problem] where a LEF pin's PORT differs from the layout's Metal1 of that net."""
    ports = lef.read_ports(lef_text).get(cell.name)
    if ports is None:
        return [f"{cell.name}: no MACRO in the LEF"]
    nets, _ = lef.net_metal1(layout, top)
    dbu = layout.dbu
    bad = []
    for pin in cell.pins:
        rects = ports.get(pin, [])
        reg = db.Region()
        for x1, y1, x2, y2 in rects:
            reg.insert(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
        diff = reg.merged() ^ nets.get(pin, db.Region())
        if not rects or not LEF_PORT.ok(diff.area()):
            bad.append(f"{cell.name}.{pin}: LEF port differs from the layout by {diff.area() * dbu * dbu:.4f} um2")
    return bad


def _run(cmd, script, run_dir, name):
    if shutil.which(cmd[0]) is None:
        raise LinkMullerError(f"{cmd[0]} not found on PATH")
    os.makedirs(run_dir, exist_ok=True)
    path = os.path.join(run_dir, name)
    with open(path, "w") as f:
        f.write(script)
    r = subprocess.run(cmd + [path], capture_output=True, text=True, cwd=run_dir, timeout=300)
    return r.returncode, r.stdout + r.stderr


def sta_arcs(lib_path, cells, run_dir):
    """{cell: set of 'A->Y ^->^'} as OpenSTA reads them from the Liberty; raises on errors."""
    lib = re.search(r"library\s*\(\s*(\S+?)\s*\)", open(lib_path).read()).group(1)
    script = f"read_liberty {os.path.abspath(lib_path)}\n" + "".join(
        f"puts \"CELL {c}\"\nreport_lib_cell {lib}/{c}\n" for c in cells) + "exit\n"
    rc, out = _run(["sta", "-no_init", "-no_splash", "-exit"], script, run_dir, "read_lib.tcl")
    if rc != 0 or re.search(r"^(Error|Warning)", out, re.M):
        raise LinkMullerError(f"OpenSTA on {lib_path}: {out.strip()[-600:]}")
    arcs, cur, pair = {}, None, None
    for ln in out.splitlines():
        s = ln.strip()
        if s.startswith("CELL "):
            cur = s.split()[1]
            arcs[cur] = set()
        elif cur and pair and re.fullmatch(r"[\^v] -> [\^v]", s):
            arcs[cur].add(f"{pair} {s.replace(' ', '')}")
        elif re.fullmatch(r"\S+ -> \S+", s):
            pair = s.replace(" ", "")
    return arcs


def openroad_masters(lef_path, run_dir):
    """{macro: (width um, height um, terminals)} as OpenROAD reads our LEF beside the kit's."""
    script = (f"read_lef {kit_file('libs.ref', 'sg13g2_stdcell', 'lef', 'sg13g2_tech.lef')}\n"
              f"read_lef {kit_file('libs.ref', 'sg13g2_stdcell', 'lef', 'sg13g2_stdcell.lef')}\n"
              f"read_lef {os.path.abspath(lef_path)}\n"
              "foreach lib [[ord::get_db] getLibs] { if {[string match *link_muller* [$lib getName]]} {"
              " foreach m [$lib getMasters] { puts \"MASTER [$m getName] [$m getWidth] [$m getHeight] "
              "[llength [$m getMTerms]] [[$m getSite] getName]\" } } }\nexit\n")
    rc, out = _run(["openroad", "-no_init", "-no_splash", "-exit"], script, run_dir, "read_lef.tcl")
    ours = [ln for ln in out.splitlines()
            if re.search(r"(ERROR|WARNING)", ln) and re.search(r"link_muller|\blm_\w+", ln)]
    if rc != 0 or ours:
        raise LinkMullerError(f"OpenROAD on {lef_path}: {out.strip()[-600:]}")
    out_d = {}
    for ln in out.splitlines():
        if ln.startswith("MASTER "):
            _, n, w, h, t, site = ln.split()[:6]
            out_d[n] = (int(w) / 1000, int(h) / 1000, int(t), site)
    return out_d


def equiv_cells(lef_path, lib_path, cells, run_dir):
    """{cell: set of cells} that OpenROAD's resizer may swap it for in place
    (report_equiv_cells -match_cell_footprint), with our LEF and Liberty read
    beside the kit's, on a netlist holding one instance of each cell."""
    from .. import cells as C
    ports, insts = [], []
    for k, name in enumerate(cells):
        cell = C.get(name)
        conns = ", ".join(f".{p}(n{k}_{p})" for p in cell.inputs + cell.outputs)
        ports += [f"n{k}_{p}" for p in cell.inputs + cell.outputs]
        insts.append(f"  {name} u{k} ({conns});")
    with open(os.path.join(run_dir, "one_of_each.v"), "w") as f:
        f.write(f"module one_of_each ({', '.join(ports)});\n  inout {', '.join(ports)};\n" + "\n".join(insts)
                + "\nendmodule\n")
    script = (f"read_lef {kit_file('libs.ref', 'sg13g2_stdcell', 'lef', 'sg13g2_tech.lef')}\n"
              f"read_lef {kit_file('libs.ref', 'sg13g2_stdcell', 'lef', 'sg13g2_stdcell.lef')}\n"
              f"read_lef {os.path.abspath(lef_path)}\nread_liberty {B.kit_liberty('typ')}\n"
              f"read_liberty {os.path.abspath(lib_path)}\nread_verilog one_of_each.v\nlink_design one_of_each\n"
              + "".join(f"puts \"CELL {c}\"\nreport_equiv_cells -match_cell_footprint [get_lib_cells */{c}]\n"
                        for c in cells) + "exit\n")
    rc, out = _run(["openroad", "-no_init", "-no_splash", "-exit"], script, run_dir, "equiv.tcl")
    if rc != 0 or re.search(r"^Error", out, re.M):
        raise LinkMullerError(f"OpenROAD's report_equiv_cells failed: {out.strip()[-600:]}")
    found, cur = {}, None
    for ln in out.splitlines():
        if ln.startswith("CELL "):
            cur = ln.split()[1]
            found[cur] = set()
        elif cur and re.match(r"^lm_\w+\s+[\d.]+\s", ln):
            found[cur].add(ln.split()[0])
    return found


def yosys_reads(lib_path, blackbox_v):
    r = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {lib_path}; read_verilog {blackbox_v}; stat"],
                       capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"))
    return r.returncode == 0 and "ERROR" not in r.stdout + r.stderr, (r.stdout + r.stderr)[-400:]


def liberty_value(lib_text, cell, pin_from, table_name, i, j):
    body = libread.cell(lib_text, cell)
    for tg in libread.timing(body, "Y", pin_from):
        t = libread.table(tg, table_name)
        if t:
            return t[i][j]
    raise KeyError(f"{cell} {pin_from} {table_name}")


def liberty_constraint(lib_text, cell, pin, related, timing_type, i, j):
    """rise_constraint[i][j] of pin's `timing_type` check related to `related`."""
    body = libread.cell(lib_text, cell)
    for tg in libread.timing(body, pin, related):
        if libread.attr(tg, "timing_type") == timing_type:
            return libread.table(tg, "rise_constraint")[i][j]
    raise KeyError(f"{cell} {pin} {related} {timing_type}")


def _race_setup(subject, corner, run_dir):
    """A fresh bench, the input-edge shape and the load that the
    characterisation uses for races and pulses."""
    from ..characterisation.run import RACE_LOAD_INDEX
    return (subject.bench(corner, run_dir), B.driver_shape(os.path.join(run_dir, "shape")),
            B.kit_indices(subject.drive)[1][RACE_LOAD_INDEX])


def race_outcomes(subject, corner, race, i, j, deltas, run_dir):
    """[(recovery met, removal met)] for the data edge at each delta (ns) after
    the release, at constraint table point (i, j), in a fresh bench."""
    bench, shape, load = _race_setup(subject, corner, run_dir)
    cs, ds = R.constraint_indices()
    return R.outcomes(bench, subject.inputs, race, cs[i], ds[j], load, shape, deltas)


def race_values(subject, corner, race, sc, sd, run_dir):
    """(recovery, removal) ns of one race at one (control slew, data slew),
    searched afresh."""
    bench, shape, load = _race_setup(subject, corner, run_dir)
    return R.characterise_race(bench, subject.inputs, race, [sc], [sd], load, shape)[(0, 0)]


def interpolate(table, xs, ys, x, y):
    """Bilinear interpolation in a table (rows over xs, columns over ys), as
    the tools read it."""
    i = max(k for k in range(len(xs) - 1) if xs[k] <= x)
    j = max(k for k in range(len(ys) - 1) if ys[k] <= y)
    u, v = (x - xs[i]) / (xs[i + 1] - xs[i]), (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j] + (1 - u) * v * table[i][j + 1]
            + u * v * table[i + 1][j + 1])


# An interpolated constraint lands where it is within OFF_GRID_PCT % or
# OFF_GRID_NS of the value searched afresh, the larger (issue 18: near zero a
# percentage asks for less than the search's resolution): gates.OFF_GRID.
OFF_GRID_PCT, OFF_GRID_NS = OFF_GRID.limit * 100, OFF_GRID.floor


def band_share(lib, sim):
    """|lib - sim| as a share of its band: at most 1 where lib lands
    (OFF_GRID.ok); the report's figure."""
    return abs(lib - sim) / OFF_GRID.width(sim)


def off_grid_point(cell, race):
    """A (control slew, data slew) between the points of the race's
    constraint tables, drawn by a generator seeded with the cell's name and
    the race (the same point in every run)."""
    import random
    rng = random.Random(f"{cell.name} {race.key} off-grid")
    cs, ds = R.constraint_indices()
    i, j = rng.randrange(len(cs) - 1), rng.randrange(len(ds) - 1)
    return (cs[i] + rng.uniform(0.25, 0.75) * (cs[i + 1] - cs[i]),
            ds[j] + rng.uniform(0.25, 0.75) * (ds[j + 1] - ds[j]))


def interpolated(lib_text, cell, race, check, sc, sd):
    """What a tool interpolates at (sc, sd) from the race's `check` table."""
    from ..views.liberty import EDGE_ING
    cs, ds = R.constraint_indices()
    ci, di = list(range(len(cs))), list(range(len(ds)))
    table = [[liberty_constraint(lib_text, cell.name, race.control, race.data,
                                 f"{check}_{EDGE_ING[race.data_edge]}", i, j) for j in di] for i in ci]
    return interpolate(table, [cs[i] for i in ci], [ds[j] for j in di], sc, sd)


def off_grid(subject, cell, race, lib_text, run_dir, sim=None):
    """The race's recovery and removal at its off_grid_point, searched
    afresh (or as `sim` gives them), and what a tool interpolates there from
    the Liberty's table: {check: (liberty ns, simulated ns, error %, error
    ns)}, and the point."""
    sc, sd = off_grid_point(cell, race)
    sim = sim or race_values(subject, "typ", race, sc, sd, run_dir)
    out = {}
    for k, check in enumerate(("recovery", "removal")):
        lib = interpolated(lib_text, cell, race, check, sc, sd)
        out[check] = (lib, sim[k], (lib / sim[k] - 1) * 100 if sim[k] else float("inf"), lib - sim[k])
    return out, (sc, sd)


def pulse_outcomes(subject, corner, pulse, i, widths, run_dir):
    """[Y kept the forced value] for each low-pulse width (ns) at control slew i."""
    bench, shape, load = _race_setup(subject, corner, run_dir)
    return R.pulse_outcomes(bench, subject.inputs, pulse, R.constraint_indices()[0][i], load, shape,
                           widths)


def liberty_mpw(lib_text, cell, pin):
    """[min pulse width ns per slew] of pin's min_pulse_width group."""
    body = libread.cell(lib_text, cell)
    for tg in libread.timing(body, pin, pin):
        if libread.attr(tg, "timing_type") == "min_pulse_width":
            return libread.table(tg, "fall_constraint")[0]
    raise KeyError(f"{cell} {pin} min_pulse_width")


def resimulate(subject, corner, arc, slew, load, run_dir):
    """(delay, transition) in ns of one arc at one point, in a fresh bench;
    a control's forcing arc in every state it moves Y from, the worst (as
    its Liberty table is made)."""
    from ..views.liberty import CONTROL_ARCS
    shape = B.driver_shape(os.path.join(run_dir, "shape"))
    forcing = arc.pin in CONTROL_ARCS and arc.in_edge == "fall"
    states = B.arc_states(subject, arc.pin, arc.in_edge) if forcing else [arc]
    res = [B.characterise_arc(subject.bench(corner, run_dir), subject.inputs, a, [slew], [load], shape)[(0, 0)]
           for a in states]
    return greatest([d for d, _, _ in res], "delay"), greatest([t for _, t, _ in res], "transition")
