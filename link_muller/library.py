"""Build the library: every cell's layout (GDS) and CDL, one line per cell."""
import os
import time

import klayout.db as db

from . import cells, layout
from .atomic import atomic_layout, atomic_write
from .views import cdl


def build_cell(name, out_dir):
    cell = cells.get(name)
    ly, top = layout.build(cell)
    atomic_layout(ly, os.path.join(out_dir, "gds", f"{name}.gds"))
    atomic_write(os.path.join(out_dir, "cdl", f"{name}.cdl"), cdl.subckt(cell))
    return cell, ly, top


def build(out_dir, names=None, log=print):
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
        lib_top = lib.create_cell(n)
        lib_top.copy_tree(top)
        f = top.frame
        log(f"{n:12s} build  {f.sites} sites {f.width:.2f} x {layout.tech().row_h:.2f} um "
            f"({f.width * layout.tech().row_h:.2f} um2), {len(cell.devices)} transistors  "
            f"{time.time() - t0:.2f} s")
        built.append(cell)
    atomic_layout(lib, os.path.join(out_dir, "link_muller.gds"))
    atomic_write(os.path.join(out_dir, "link_muller.cdl"), "\n".join(cdl.subckt(c) for c in built))
    log(f"library      build  {len(built)} cells  {time.time() - t_all:.2f} s")
    return built
