"""Parasitics per RC corner: OpenRCX with the kit's rules of each RC corner
(flows/spec.toml, [rc]), one SPEF each, named <top>_<rc>.spef, and the check
that each Liberty corner's OpenSTA run read the SPEF the spec pairs with it."""
import os
import re

from ..checks.gates import RC_ORDER
from . import spec as S


def spef_name(top, rc):
    return f"{top}_{rc}.spef"


def script(rc, spef, spec=None):
    """OpenROAD commands, after a routed design is loaded, that extract its
    parasitics at an RC corner and write them to spef (as ORFS's final report
    does with the platform's one rules file)."""
    return (f"define_process_corner -ext_model_index 0 {rc}\n"
            f"extract_parasitics -ext_model_file {S.rules(rc, spec)}\n"
            f"write_spef {spef}\n")


def total_capacitance(spef):
    """Sum of the *D_NET totals of a SPEF, in its C_UNIT (pF from OpenRCX)."""
    text = open(spef).read()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    if not unit or unit.group(2) != "PF":
        raise ValueError(f"{spef}: capacitance unit {unit.groups() if unit else None}, expected PF")
    return float(unit.group(1)) * sum(float(v) for v in re.findall(r"^\*D_NET\s+\S+\s+(\S+)", text, re.M))


def pairing_problems(reads, top, spec=None):
    """reads: {Liberty corner: the SPEF its OpenSTA run read}.  Each must be
    the SPEF of the RC corner the spec pairs with it, every corner's a
    different file, and their capacitances in the spec's RC order."""
    s = spec or S.load()
    rc = {c: S.rc_of(c, s) for c in reads}
    p = [f"{c} reads {os.path.basename(f)}, the spec pairs it with {spef_name(top, rc[c])}"
         for c, f in sorted(reads.items()) if os.path.basename(f) != spef_name(top, rc[c])]
    if len(set(map(os.path.realpath, reads.values()))) != len(reads):
        p.append(f"corners share a SPEF: {sorted(reads.items())}")
    cap = {c: total_capacitance(f) for c, f in reads.items()}
    order = sorted(reads, key=lambda c: s["rc"]["order"].index(rc[c]))
    for lo, hi in zip(order, order[1:]):
        if rc[lo] != rc[hi] and not RC_ORDER.ok(cap[lo] / cap[hi]):
            p.append(f"{lo} ({rc[lo]}) reads {cap[lo]:.4f} pF, not less than {hi} ({rc[hi]}) {cap[hi]:.4f} pF")
    return p
