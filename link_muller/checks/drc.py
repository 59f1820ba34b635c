"""The kit's run_drc.py, full rule set (no --disable_extra_rules), density off.

run_drc.py's exit code is not trusted alone: the violations are counted from
the .lyrdb it writes, and a missing report is itself a failure.
"""
import collections
import glob
import os

import klayout.rdb as rdb

from ..errors import LinkMullerError
from ..technology import kit_file
from . import run_kit_script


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


def describe(per_rule):
    if not per_rule:
        return "0 errors"
    return f"{sum(per_rule.values())} errors: " + ", ".join(f"{k} x{v}" for k, v in sorted(per_rule.items()))
