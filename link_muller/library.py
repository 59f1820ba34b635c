"""Build the library: every cell and every view, one progress line per step.

  gds/<cell>.gds, cdl/<cell>.cdl, link_muller.{gds,cdl}   layout and schematic
  link_muller.lef                                          abstract (from the layout)
  link_muller.v, link_muller_blackbox.v                    simulation / Yosys models
  link_muller_<corner>.lib                                 ngspice characterisation, the kit's 6 corners
"""
import os
import time

import klayout.db as db

from . import cells, layout
from .atomic import atomic_layout, atomic_write
from .technology import tech
from .views import cdl, lef, liberty, verilog

LIB_CORNERS = ("typ", "slow", "fast", "typ_1p50V", "slow_1p35V", "fast_1p65V")   # the kit's six
COMMITTED = ("link_muller.lef",) + tuple(liberty.file_name(c) for c in LIB_CORNERS)


def build_cell(name, out_dir):
    cell = cells.get(name)
    ly, top = layout.build(cell)
    atomic_layout(ly, os.path.join(out_dir, "gds", f"{name}.gds"))
    atomic_write(os.path.join(out_dir, "cdl", f"{name}.cdl"), cdl.subckt(cell))
    return cell, ly, top


def area(top):
    return round(top.frame.width * tech().row_h, 4)


def build(out_dir, names=None, log=print, characterise=True, jobs=None, corners=LIB_CORNERS):
    names = names or cells.names()
    for n in names:
        cells.get(n)  # unknown names fail before anything is written
    t_all = time.time()
    lib = db.Layout()
    lib.dbu = 0.001
    built = []
    for n in names:
        t0 = time.time()
        cell, ly, top = build_cell(n, out_dir)
        lib.create_cell(n).copy_tree(top)
        f = top.frame
        log(f"{n:14s} build        {f.sites} sites {f.width:.2f} x {tech().row_h:.2f} um ({area(top):.2f} um2), "
            f"{len(cell.devices)} transistors  {time.time() - t0:.2f} s")
        built.append((cell, ly, top))
    gds = os.path.join(out_dir, "link_muller.gds")
    atomic_layout(lib, gds)
    atomic_write(os.path.join(out_dir, "link_muller.cdl"), "\n".join(cdl.subckt(c) for c, _, _ in built))
    atomic_write(os.path.join(out_dir, "link_muller.lef"), lef.library([lef.macro(c, ly, t) for c, ly, t in built]))
    atomic_write(os.path.join(out_dir, "link_muller.v"), verilog.simulation([c for c, _, _ in built]))
    atomic_write(os.path.join(out_dir, "link_muller_blackbox.v"), verilog.blackbox([c for c, _, _ in built]))
    log(f"{'library':14s} views        GDS CDL LEF Verilog  {time.time() - t_all:.2f} s")
    if characterise:
        import resource
        from .characterisation import run
        cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        work = os.path.join(out_dir, "char")
        subjects = [run.subject_from_gds(c, os.path.join(out_dir, "gds", f"{c.name}.gds"),
                                         os.path.join(work, "extract")) for c, _, _ in built]
        results = run.characterise(subjects, corners, work, jobs=jobs, log=log,
                                     controls=tuple(liberty.CONTROL_ARCS))
        for corner in corners:
            text = liberty.library(f"link_muller_{liberty.CORNERS[corner].tag}", corner,
                                   [(c, area(t), results[(c.name, corner)]) for c, _, t in built])
            atomic_write(os.path.join(out_dir, liberty.file_name(corner)), text)
        cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)
        lines, per_point = run.cost_summary(run.characterise.cost)
        for ln in lines:
            log(f"{'library':14s} cost         {ln}")
        log(f"{'library':14s} liberty      {', '.join(corners)}  {time.time() - t_all:.1f} s, "
            f"{cpu:.0f} core-s of characterisation, {per_point:.4f} core-s per table point")
    return [c for c, _, _ in built]
