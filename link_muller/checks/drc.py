"""The kit's run_drc.py, full rule set (no --disable_extra_rules), density off.

run_drc.py's exit code is not trusted alone: the violations are counted from
the .lyrdb it writes, and a missing report is itself a failure.
"""
import collections
import glob
import os

import klayout.db as db
import klayout.rdb as rdb

from ..errors import LinkMullerError
from ..technology import kit_file
from . import GAP, place_apart, run_kit_script


def count(lyrdb):
    db = rdb.ReportDatabase("")
    db.load(lyrdb)
    per_rule = collections.Counter()
    for item in db.each_item():
        per_rule[db.category_by_id(item.category_id()).name()] += 1
    return per_rule


def run(gds, top, run_dir, mp=1):
    """Return {rule: violations}; empty means clean."""
    script = kit_file("libs.tech", "klayout", "tech", "drc", "run_drc.py")
    for old in glob.glob(os.path.join(run_dir, "*.lyrdb")):
        os.unlink(old)
    args = [script, f"--path={os.path.abspath(gds)}", f"--topcell={top}",
            f"--run_dir={os.path.abspath(run_dir)}", "--no_density"]
    if mp > 1:
        args.append(f"--mp={mp}")
    rc, log = run_kit_script(args, run_dir, "drc.log")
    reports = glob.glob(os.path.join(run_dir, "*.lyrdb"))
    if not reports:
        raise LinkMullerError(f"DRC of {top} wrote no .lyrdb (exit {rc}); see {log}")
    total = collections.Counter()
    for r in reports:
        total.update(count(r))
    if rc != 0 and not total:
        raise LinkMullerError(f"DRC of {top} failed (exit {rc}) with an empty report; see {log}")
    return dict(total)


def _to_top(rep, cell):
    """Every transformation from a report cell's coordinates to the top's (a
    hierarchical deck reports a marker in the cell where it lies, once for
    all its instances)."""
    refs = list(cell.each_reference())
    if not refs:
        return [db.DCplxTrans()]
    return [up * r.trans for r in refs for up in _to_top(rep, rep.cell_by_id(r.parent_cell_id))]


def _marker_boxes(lyrdb):
    """[(rule, DBox)] of every violation marker in a report, in the top
    cell's coordinates (a marker in a cell placed n times gives n boxes)."""
    rep = rdb.ReportDatabase("")
    rep.load(lyrdb)
    out = []
    for item in rep.each_item():
        rule = rep.category_by_id(item.category_id()).name()
        box = db.DBox()
        for v in item.each_value():
            for kind in ("box", "polygon", "path", "edge", "edge_pair", "text"):
                if getattr(v, f"is_{kind}")():
                    box += getattr(v, kind)().bbox()
        out += [(rule, t * box) for t in _to_top(rep, rep.cell_by_id(item.cell_id()))]
    return out


def run_cells(gds_by_name, run_dir):
    """The same check of many cells in one run: each cell placed alone, GAP
    apart in a row (one run of the deck costs about what one cell alone
    does, most of it the deck's own start-up); {name: {rule: violations}},
    each marker counted against the cell whose extent holds it.  A marker
    near no cell is an error."""
    os.makedirs(run_dir, exist_ok=True)
    ly, top, placed = place_apart(gds_by_name, "lm_drc_cells")
    spans = {n: box.enlarged(GAP / 2, GAP / 2) for n, (_, box) in placed.items()}
    gds = os.path.join(run_dir, "lm_drc_cells.gds")
    ly.write(gds)
    run(gds, top.name, run_dir)
    out = {name: collections.Counter() for name in gds_by_name}
    for r in glob.glob(os.path.join(run_dir, "*.lyrdb")):
        for rule, box in _marker_boxes(r):
            owner = [n for n, span in spans.items() if span.contains(box.center())]
            if len(owner) != 1:
                raise LinkMullerError(f"DRC marker {rule} at {box} lies near no single cell; see {r}")
            out[owner[0]][rule] += 1
    return {n: dict(c) for n, c in out.items()}


def describe(per_rule):
    if not per_rule:
        return "0 errors"
    return f"{sum(per_rule.values())} errors: " + ", ".join(f"{k} x{v}" for k, v in sorted(per_rule.items()))
