"""Ratio-free by construction: no state of a cell lets a node be pulled to
both rails at once.

A switch-level look at the extracted transistor netlist: for every
assignment of 0/1 to the nets that drive gates (the inputs and the cell's
own internal gate nets, X and Y), each nmos with its gate at 1 and each pmos
with its gate at 0 conducts; a group of nets joined by conducting channels
that holds both VDD and VSS is a fight, which only transistor ratios decide
(and which a corner can decide the wrong way).  A fully complementary cell,
as every cell here must be, has none in any state, reachable or not, and
its set and reset then win because the branch they would fight is cut.
"""
import itertools
import re

from ..errors import LinkMullerError

RAILS = ("VDD", "VSS")


def devices(spice, cell):
    """[(kind, d, g, s)] of the subcircuit `cell` in a SPICE netlist."""
    text = open(spice).read()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not m:
        raise LinkMullerError(f"no .subckt {cell} in {spice}")
    out = []
    for ln in m.group(1).splitlines():
        f = ln.split()
        if f and f[0][0] in "Xx" and len(f) >= 6 and f[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            out.append(("n" if f[5].endswith("nmos") else "p", f[1], f[2], f[3]))
    if not out:
        raise LinkMullerError(f"no transistors in {cell} of {spice}")
    return out


def _groups(devs, values):
    """Nets joined by conducting channels, as a union-find over channel ends."""
    parent = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a
    for kind, d, g, s in devs:
        v = values.get(g)
        if (kind == "n" and v == 1) or (kind == "p" and v == 0):
            parent[find(d)] = find(s)
    groups = {}
    for net in {n for _, d, _, s in devs for n in (d, s)}:
        groups.setdefault(find(net), set()).add(net)
    return groups.values()


def fights(spice, cell, inputs):
    """[(assignment, nets)] for every gate-net assignment under which a group
    of channel-connected nets holds both rails."""
    devs = devices(spice, cell)
    gate_nets = sorted({g for _, _, g, _ in devs} - set(RAILS))
    missing = set(inputs) - set(gate_nets)
    if missing:
        raise LinkMullerError(f"{cell}: inputs {sorted(missing)} drive no gate in the netlist")
    found = []
    for vals in itertools.product((0, 1), repeat=len(gate_nets)):
        values = dict(zip(gate_nets, vals), VDD=1, VSS=0)
        for grp in _groups(devs, values):
            if set(RAILS) <= grp:
                found.append((dict(zip(gate_nets, vals)), sorted(grp - set(RAILS))))
    return found
