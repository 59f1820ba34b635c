"""The kit's run_lvs.py against our CDL.

run_lvs.py exits 0 even when the netlists differ, so the verdict is read from
the .lvsdb: every circuit pair must match; otherwise the mismatched nets and
devices are reported.
"""
import glob
import os

import klayout.db as db

from ..errors import LinkMullerError
from ..technology import kit_file, tech
from . import place_apart, run_kit_script


def _deck(gds, cdl, top, run_dir, deep=False):
    """Run the kit's run_lvs.py; the path of the .lvsdb it wrote."""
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
    return dbs[0]


def differences(match, problems):
    """The count gate LVS judges by: 0 for a match, else the differences
    the deck listed (at least one)."""
    return 0 if match and not problems else max(1, len(problems))


def run(gds, cdl, top, run_dir, deep=False):
    """Return (match, [mismatch descriptions])."""
    return read(_deck(gds, cdl, top, run_dir, deep))


def read(lvsdb):
    """(match, [mismatch descriptions]) over every circuit pair."""
    pairs = read_pairs(lvsdb)
    if not pairs:
        return False, ["no circuit compared"]
    problems = [p for _, probs in pairs.values() for p in probs]
    return all(ok for ok, _ in pairs.values()), problems


def read_pairs(lvsdb):
    """{circuit name: (match, [problems])} for each circuit pair."""
    lvs = db.LayoutVsSchematic()
    lvs.read(lvsdb)
    xref = lvs.xref()
    out = {}
    for cp in xref.each_circuit_pair():
        problems = []
        name = (cp.second() or cp.first()).name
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
                        problems.append(f"{cp.second().name}: pin {b.name} of the schematic is net "
                                        f"{a.name or a.expanded_name()} in the layout")
            out[name] = (not problems, problems)
            continue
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
        out[name] = (False, problems or [f"{name}: circuits differ"])
    return out


def run_cells(cells_views, run_dir):
    """The kit's LVS (deep, keeping the hierarchy) of many cells in one run:
    cells_views {name: (gds, cdl text of its .SUBCKT, pins)}; each cell is an
    instance, GAP apart, of a top cell whose schematic gives every instance
    its own nets.  {name: (match, [problems])}, from each cell's own circuit
    pair; a cell the comparer did not pair is a mismatch."""
    os.makedirs(run_dir, exist_ok=True)
    ly, top, placed = place_apart({n: v[0] for n, v in cells_views.items()}, "lm_lvs_cells")
    m1, txt = ly.layer(*tech().layer("Metal1")), ly.layer(*tech().layer("Metal1.text"))
    sub = []
    for k, (name, (_, _, pins)) in enumerate(cells_views.items()):
        t = placed[name][0]
        # each pin joined to a net of the top through a patch of Metal1 on its
        # label, named as the schematic's top names it: the cell's nets then
        # reach up and become its pins, as in a block
        for s in ly.cell(name).shapes(txt).each():
            if s.is_text() and s.text.string in pins:
                d = s.dtext.trans.disp
                p = t * db.DPoint(d.x, d.y)
                top.shapes(m1).insert(db.DBox(p.x - 0.05, p.y - 0.05, p.x + 0.05, p.y + 0.05))
                top.shapes(txt).insert(db.DText(f"i{k}_{s.text.string}", db.DTrans(p.x, p.y)))
        sub.append(f"X{k} " + " ".join(f"i{k}_{p}" for p in pins) + f" {name}")
    gds = os.path.join(run_dir, "lm_lvs_cells.gds")
    ly.write(gds)
    cdl = os.path.join(run_dir, "lm_lvs_cells.cdl")
    with open(cdl, "w") as f:
        f.write("\n".join(text for _, text, _ in cells_views.values()))
        f.write("\n.SUBCKT lm_lvs_cells\n" + "\n".join(sub) + "\n.ENDS\n")
    pairs = {k.upper(): v for k, v in read_pairs(_deck(gds, cdl, "lm_lvs_cells", run_dir, deep=True)).items()}
    return {n: pairs.get(n.upper(), (False, [f"{n}: not compared"])) for n in cells_views}
