"""Checks: the kit's DRC and LVS, XOR against the kit, abutment, damaged copies."""
import os
import shutil
import subprocess
import sys

from ..errors import LinkMullerError


def need_tool(name):
    if shutil.which(name) is None:
        raise LinkMullerError(f"{name} not found on PATH (the kit's DRC/LVS scripts run it)")


def run_kit_script(args, run_dir, log_name):
    """Run one of the kit's Python scripts with our interpreter (it has klayout.db);
    keep its output in run_dir/log_name."""
    need_tool("klayout")
    os.makedirs(run_dir, exist_ok=True)
    log = os.path.join(run_dir, log_name)
    with open(log, "w") as f:
        proc = subprocess.run([sys.executable] + args, stdout=f, stderr=subprocess.STDOUT)
    return proc.returncode, log


# Cells checked together lie this far apart (um): far beyond any rule's
# reach, so that each is checked as if alone.
GAP = 20.0


def place_apart(gds_by_name, top_name):
    """A new layout whose top cell holds each cell of {name: GDS} once, in a
    row, GAP apart: (layout, top, {name: (DTrans of its instance, DBox of its
    extent)})."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(top_name)
    placed, x = {}, 0.0
    for name, gds in gds_by_name.items():
        src = db.Layout()
        src.read(gds)
        cell = ly.create_cell(name)
        cell.copy_tree(src.cell(name))
        bb = cell.dbbox()
        t = db.DTrans(x - bb.left, 0)
        top.insert(db.DCellInstArray(cell.cell_index(), t))
        placed[name] = (t, db.DBox(x, bb.bottom, x + bb.width(), bb.top))
        x += bb.width() + GAP
    return ly, top, placed
