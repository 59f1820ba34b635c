"""The kit's run_lvs.py against our CDL.

run_lvs.py exits 0 even when the netlists differ, so the verdict is read from
the .lvsdb: every circuit pair must match; otherwise the mismatched nets and
devices are reported.
"""
import glob
import os

import klayout.db as db

from ..errors import LinkMullerError
from ..technology import kit_file
from . import run_kit_script


def run(gds, cdl, top, run_dir, deep=False):
    """Return (match, [mismatch descriptions])."""
    script = kit_file("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    for old in glob.glob(os.path.join(run_dir, "*.lvsdb")):
        os.unlink(old)
    args = [script, f"--layout={os.path.abspath(gds)}", f"--netlist={os.path.abspath(cdl)}",
            f"--topcell={top}", f"--run_dir={os.path.abspath(run_dir)}"]
    if deep:
        args.append("--run_mode=deep")
    rc, log = run_kit_script(args, run_dir, "lvs.log")
    dbs = glob.glob(os.path.join(run_dir, "*.lvsdb"))
    if not dbs:
        raise LinkMullerError(f"LVS of {top} wrote no .lvsdb (exit {rc}); see {log}")
    return read(dbs[0])


def read(lvsdb):
    lvs = db.LayoutVsSchematic()
    lvs.read(lvsdb)
    xref = lvs.xref()
    problems = []
    ok = True
    npairs = 0
    for cp in xref.each_circuit_pair():
        npairs += 1
        status = cp.status()
        if status in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning,
                      db.NetlistCrossReference.Skipped):
            # The comparer matches by topology; a pin whose label sits on the
            # wrong net still "matches".  Pins must also carry the same names.
            if cp.first() and cp.second():
                pins = {p.name().upper() for p in cp.second().each_pin()}
                for np_ in xref.each_net_pair(cp):
                    a, b = np_.first(), np_.second()
                    if a and b and b.name.upper() in pins and a.name.upper() != b.name.upper():
                        ok = False
                        problems.append(f"{cp.second().name}: pin {b.name} of the schematic is net "
                                        f"{a.name or a.expanded_name()} in the layout")
            continue
        ok = False
        name = (cp.first() or cp.second()).name
        for np_ in xref.each_net_pair(cp):
            if np_.status() not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning):
                a = np_.first().expanded_name() if np_.first() else "-"
                b = np_.second().expanded_name() if np_.second() else "-"
                problems.append(f"{name}: net layout {a} / schematic {b}")
        for dp in xref.each_device_pair(cp):
            if dp.status() not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning):
                a = dp.first().expanded_name() if dp.first() else "-"
                b = dp.second().expanded_name() if dp.second() else "-"
                problems.append(f"{name}: device layout {a} / schematic {b}")
        if not problems:
            problems.append(f"{name}: circuits differ")
    if npairs == 0:
        ok = False
        problems.append("no circuit compared")
    return ok, problems
