"""The kit's run_lvs.py against our CDL.

run_lvs.py exits 0 even when the netlists differ, so the verdict is read from
the .lvsdb: every circuit pair must match; otherwise the mismatched nets and
devices are reported.

The deck compares a cell given as the top circuit by its nets alone: it never
sees the order of the ports on the cell's `.SUBCKT` line, which is what a
positional instance (`X1 y a p vdd vss lm_c2p_1`) binds to.  So a cell is
never checked alone: `run_cells` makes it an instance of a top whose
schematic instantiates it by position, in the order of its pins, and judges
the top's nets as well as the cell's own circuit pair.
"""
import glob
import os
import re

import klayout.db as db

from ..errors import LinkMullerError
from ..technology import kit_file, tech
from . import place_apart, run_kit_script

_OK = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
TOP = "lm_lvs_cells"

# How far apart a layout device's W or L and the schematic's may lie and still
# match, relative: the kit's deck gives MOS devices no tolerance of its own
# (only its inductors and diodes), so KLayout's comparer applies its own.
# tests/test_lvs.py puts one device of every cell at 0.98 and 1.02 of it,
# both ways, on W and on L: inside matches, past does not.
DEVICE_TOLERANCE = 1e-6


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
    """A block (or any top) as the kit's deck compares it: (match, [mismatch
    descriptions]).  The top's own port order is not compared; for a cell,
    use run_cell."""
    return read(_deck(gds, cdl, top, run_dir, deep))


def read(lvsdb):
    """(match, [mismatch descriptions]) over every circuit pair."""
    pairs = read_pairs(_load(lvsdb))
    if not pairs:
        return False, ["no circuit compared"]
    problems = [p for _, probs in pairs.values() for p in probs]
    return all(ok for ok, _ in pairs.values()), problems


def _load(lvsdb):
    """The run's LayoutVsSchematic (its xref() lives only as long as it)."""
    lvs = db.LayoutVsSchematic()
    lvs.read(lvsdb)
    return lvs


def _cp_name(cp):
    return (cp.second() or cp.first()).name


def read_pairs(loaded):
    """{circuit name: (match, [problems])} for each circuit pair of a loaded
    run (_load).  A pair the comparer skipped was not compared: it fails."""
    xref = loaded.xref()
    out = {}
    for cp in xref.each_circuit_pair():
        problems = []
        name = _cp_name(cp)
        status = cp.status()
        if status in _OK:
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
        if status == db.NetlistCrossReference.Skipped:
            out[name] = (False, [f"{name}: not compared (the comparer skipped it)"])
            continue
        for np_ in xref.each_net_pair(cp):
            if np_.status() not in _OK:
                a = np_.first().expanded_name() if np_.first() else "-"
                b = np_.second().expanded_name() if np_.second() else "-"
                problems.append(f"{name}: net layout {a} / schematic {b}")
        for dp in xref.each_device_pair(cp):
            if dp.status() not in _OK:
                a = dp.first().expanded_name() if dp.first() else "-"
                b = dp.second().expanded_name() if dp.second() else "-"
                problems.append(f"{name}: device layout {a} / schematic {b}")
        out[name] = (False, problems or [f"{name}: circuits differ"])
    return out


def _top_net(k, pin):
    """The top's net on instance k's pin: VSS is one net on both sides (the
    substrate joins every cell's VSS tie in the layout), every other pin a
    net of its own."""
    return "VSS" if pin == "VSS" else f"i{k}_{pin}"


def _top_problems(xref, names):
    """({cell: [problems]}, [problems that name no cell]) of the top circuit
    pair.  A top net pair is good when the comparer matched it, both sides
    carry the same name, and each instance pin on it pairs with the same pin
    of the same cell; a bad one is laid on the cells its names (i<k>_...)
    and its unpaired pins point to."""
    by_upper = {n.upper(): n for n in names}
    per = {n: [] for n in names}
    loose = []
    cp = next((c for c in xref.each_circuit_pair() if _cp_name(c).upper() == TOP.upper()), None)
    if cp is None:
        return per, [f"{TOP}: the top was not compared"]

    def lay(msg, owners):
        for n in owners:
            per[n].append(msg)
        if not owners:
            loose.append(msg)

    for np_ in xref.each_net_pair(cp):
        a, b = np_.first(), np_.second()
        la = {s.upper() for s in a.name.split(",")} if a and a.name else set()
        lb = {b.name.upper()} if b and b.name else set()
        owners = set()
        for pp in xref.each_net_subcircuit_pin_pair(np_):
            f, s = pp.first(), pp.second()
            refs = [(r.subcircuit().circuit_ref().name.upper(), r.pin().name().upper()) for r in (f, s) if r]
            if len(refs) == 2 and refs[0] == refs[1]:
                continue
            owners |= {by_upper[c] for c, _ in refs if c in by_upper}
        if np_.status() in _OK and la == lb and not owners:
            continue
        for s in la | lb:
            m = re.match(r"I(\d+)_", s)
            if m and int(m.group(1)) < len(names):
                owners.add(names[int(m.group(1))])
        lay(f"{TOP}: net layout {a.name if a else '-'} / schematic {b.name if b else '-'}", owners)
    for sp in xref.each_subcircuit_pair(cp):
        if sp.status() in _OK:
            continue
        refs = {r.circuit_ref().name.upper() for r in (sp.first(), sp.second()) if r}
        lay(f"{TOP}: instance of {'/'.join(sorted(refs))} does not match",
            {by_upper[c] for c in refs if c in by_upper})
    if cp.status() not in _OK and not loose and not any(per.values()):
        loose.append(f"{TOP}: the top does not match ({cp.status()})")
    return per, loose


def run_cells(cells_views, run_dir):
    """The kit's LVS (deep, keeping the hierarchy) of many cells in one run.

    cells_views {name: (gds, CDL text holding its .SUBCKT, pins)}, pins in the
    order a positional instance binds them: the cell's pin order (Y, its
    inputs as the Verilog module and LEF list them, VDD, VSS).  Each cell is
    an instance, GAP apart, of a top cell: in the layout each of its pin
    labels is joined to a top net named for it, in the schematic the top
    instantiates the cell by position in that order.  A .SUBCKT line with
    its ports in another order binds the top's nets to other pins.

    {name: (match, [problems])}: a cell matches when its own circuit pair
    does and every top net on its pins pairs as named (_top_problems); a top
    problem that names no cell fails every cell; a cell the comparer did not
    pair fails."""
    os.makedirs(run_dir, exist_ok=True)
    ly, top, placed = place_apart({n: v[0] for n, v in cells_views.items()}, TOP)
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
                top.shapes(txt).insert(db.DText(_top_net(k, s.text.string), db.DTrans(p.x, p.y)))
        sub.append(f"X{k} " + " ".join(_top_net(k, p) for p in pins) + f" {name}")
    gds = os.path.join(run_dir, f"{TOP}.gds")
    ly.write(gds)
    cdl = os.path.join(run_dir, f"{TOP}.cdl")
    with open(cdl, "w") as f:
        f.write("\n".join(text for _, text, _ in cells_views.values()))
        f.write(f"\n.SUBCKT {TOP}\n" + "\n".join(sub) + "\n.ENDS\n")
    lvsdb = _deck(gds, cdl, TOP, run_dir, deep=True)
    loaded = _load(lvsdb)
    pairs = {k.upper(): v for k, v in read_pairs(loaded).items()}
    names = list(cells_views)
    per, loose = _top_problems(loaded.xref(), names)
    out = {}
    for n in names:
        ok, problems = pairs.get(n.upper(), (False, [f"{n}: not compared"]))
        problems = problems + per[n] + loose
        out[n] = (ok and not problems, problems)
    return out


def run_cell(gds, cdl, name, pins, run_dir):
    """One cell through run_cells, its schematic read from the CDL file cdl
    (which may hold other cells too): (match, [problems])."""
    with open(cdl) as f:
        text = f.read()
    return run_cells({name: (gds, text, pins)}, run_dir)[name]
