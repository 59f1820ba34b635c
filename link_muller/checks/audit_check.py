"""The audit's verdicts: each sampled entry of the Liberty against the
audit bench's simulation (audit.measure), within its band; the sense, type
and structure of every timing group against the cell's simulated
behaviour; the kit's own cells against the kit's Liberty; the figures of
reports/characterisation.md; and reports/audit.md."""
import os
import re
from dataclasses import dataclass

from . import audit_lib as AL
from .audit import (CONTROLS, KIT_CELLS, after_state, band, constraint_table, mpw_table, parse_when,
                    state_of, vec_name)
from .gates import AUDIT


KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
        "fall_transition": "transition", "rise_power": "energy", "fall_power": "energy",
        "internal_power": "energy", "capacitance": "capacitance", "rise_capacitance": "capacitance",
        "fall_capacitance": "capacitance", "rise_capacitance_range": "capacitance",
        "fall_capacitance_range": "capacitance", "cell_leakage_power": "leakage", "leakage_power": "leakage",
        "recovery": "constraint", "removal": "constraint", "min_pulse_width": "constraint"}


@dataclass
class Row:
    """One comparison: an entry of the Liberty against the audit's simulation."""
    cell: str
    corner: str
    entry: str          # cell_rise, rise_power, recovery, timing_sense, ...
    where: str          # the arc, pin, state, point
    liberty: object
    sim: object
    ok: bool
    note: str = ""

    @property
    def error(self):
        """Relative error of the Liberty against the simulation (%), or None."""
        if isinstance(self.liberty, float) and isinstance(self.sim, float) and self.sim:
            return (self.liberty / self.sim - 1) * 100
        return None


# --- comparing with the Liberty -------------------------------------------------

def _groups_for(y_pin, pin, table_kind, state, output):
    """Timing groups of the output related to `pin` holding `table_kind`
    whose `when` (if any) holds in `state`."""
    v, y = state
    vals = dict(v, **{output: y})
    out = []
    for g in y_pin.find("timing"):
        if g.attrs.get("related_pin") != pin or not g.find(table_kind):
            continue
        when = g.attrs.get("when")
        if when and any(vals.get(k) != x for k, x in parse_when(when).items()):
            continue
        out.append(g)
    return out


def within(kind, lib, sim):
    """The Liberty's value against the simulated one, by the kind's gate."""
    return AUDIT[kind].ok(lib, sim)


def compare(m, lib_text, output="Y"):
    """[Row] for one cell at one corner: each sampled entry of the Liberty
    against the simulation, and the structural and role checks."""
    _, cells = AL.library(lib_text)
    cell, corner, vdd = m["cell"], m["corner"], m["vdd"]
    rows = []
    row = lambda *a, **k: rows.append(Row(cell, corner, *a, **k))
    if cell not in cells:
        row("cell", "", None, None, False, "not in the Liberty")
        return rows
    lib = cells[cell]
    y_pin = lib.one("pin", output)
    leak = {e["state"]: e["pw"] * 1e-12 for e in m["leak"]}       # W

    rows += _arc_rows(m, y_pin, output)
    rows += _energy_rows(m, y_pin, output, leak)
    rows += _senses_and_roles(m, y_pin, output)
    rows += _passive_rows(m, lib, leak)
    rows += _cap_rows(m, lib)
    rows += _leak_rows(m, lib, output)
    rows += _constraints(m, lib)
    return rows


def _arc_rows(m, y_pin, output):
    """Delay and transition of each arc at each sampled point (a control's
    forcing arc at its worst state)."""
    rows = []
    row = lambda *a, **k: rows.append(Row(m["cell"], m["corner"], *a, **k))
    arcs = {}
    for a in m["arcs"]:
        arcs.setdefault((a["pin"], a["ein"], a["eout"], a["i"], a["j"]), []).append(a)
    energies = {}
    for (pin, ein, eout, i, j), states in sorted(arcs.items()):
        where = f"{pin} {ein} -> {output} {eout} at ({m['slews'][i]}, {m['loads'][j]})"
        bad = [a["state"] for a in states if a.get("out_edge") != eout or a["y_after"] == a["y_before"]]
        if bad:
            row(f"cell_{eout}", where, None, None, False, f"the walk or the edge failed in {bad}")
            continue
        worst = max(states, key=lambda a: a["delay"])
        groups = _groups_for(y_pin, pin, f"cell_{eout}", state_of(worst["state"]), output)
        if len(groups) != 1:
            row(f"cell_{eout}", where, None, None, False, f"{len(groups)} timing groups for the arc")
            continue
        g = groups[0]
        for entry, key in ((f"cell_{eout}", "delay"), (f"{eout}_transition", "transition")):
            w = max(states, key=lambda a: a[key])
            lv = AL.table(g.one(entry)).at(w["in_slew"], w["load"])
            row(entry, where + (f" worst of {len(states)} states ({w['state']})" if len(states) > 1 else ""),
                lv, w[key], within(KIND[entry], lv, w[key]))
    return rows


def _internal(a, leak):
    """An arc's supply energy (fJ) less the leakage of the state it leaves
    the cell in, over its window."""
    return a["energy"] - leak.get(vec_name(*after_state(a)), 0.0) * a["window"] * 1e6


def _energy_rows(m, y_pin, output, leak):
    """rise/fall_power of each arc against the library's split of the
    simulated energies (see the module's docstring), the worst state's."""
    rows = []
    row = lambda *a, **k: rows.append(Row(m["cell"], m["corner"], *a, **k))
    vdd = m["vdd"]
    energies = {}
    for a in m["arcs"]:
        if a.get("out_edge") != a["eout"]:
            continue
        a = dict(a, e_int=_internal(a, leak))
        k = (a["pin"], a["ein"], a["eout"], a["i"], a["j"])
        if k not in energies or a["e_int"] > energies[k]["e_int"]:
            energies[k] = a
    for (i, j) in sorted({(k[3], k[4]) for k in energies}):
        at = {k: a for k, a in energies.items() if k[3:] == (i, j)}
        load = m["loads"][j]
        cv2 = load * vdd * vdd * 1e3                       # fJ
        mean = lambda e: [a["e_int"] for k, a in at.items() if k[2] == e]
        rise, fall = mean("rise"), mean("fall")
        if not rise or not fall:
            continue
        d = sum(rise) / len(rise) - sum(fall) / len(fall)
        for (pin, ein, eout, _, _), a in sorted(at.items()):
            sim = a["e_int"] - (cv2 + d) / 2 if eout == "rise" else a["e_int"] + (d - cv2) / 2
            ip = [g for g in y_pin.find("internal_power") if g.attrs.get("related_pin") == pin and
                  g.find(f"{eout}_power")]
            where = f"{pin} {ein} -> {output} {eout} at ({m['slews'][i]}, {load})"
            if len(ip) != 1:
                row(f"{eout}_power", where, None, sim, False, f"{len(ip)} internal_power groups")
                continue
            lv = AL.table(ip[0].one(f"{eout}_power")).at(a["in_slew"], load) * 1e3
            row(f"{eout}_power", where, lv, sim, within("energy", lv, sim))
    return rows


def _passive_rows(m, lib, leak):
    """An input pin's internal_power (when) against its simulated rise and
    fall while Y held, their leakage taken off."""
    rows = []
    row = lambda *a, **k: rows.append(Row(m["cell"], m["corner"], *a, **k))
    for p in m["passive"]:
        pin = lib.one("pin", p["pin"])
        want = parse_when(p["when"])
        ip = [g for g in pin.find("internal_power") if "when" in g.attrs and parse_when(g.attrs["when"]) == want]
        where = f"{p['pin']} when {p['when']} at {m['slews'][p['i']]}"
        v, y = state_of(p["state"])
        hi = dict(v, **{p["pin"]: 1})
        sim = (p["e_rise"] - leak.get(vec_name(hi, y), 0.0) * p["win_rise"] * 1e6 +
               p["e_fall"] - leak.get(vec_name(v, y), 0.0) * p["win_fall"] * 1e6)
        if not p["held"]:
            row("internal_power", where, None, sim, False, "Y did not hold")
        elif len(ip) != 1:
            row("internal_power", where, None, sim, False, f"{len(ip)} internal_power groups")
        else:
            lv = (AL.table(ip[0].one("rise_power")).at(p["slew_rise"]) +
                  AL.table(ip[0].one("fall_power")).at(p["slew_fall"])) * 1e3
            row("internal_power", where, lv, sim, within("energy", lv, sim), "a rise and a fall, fJ")
    return rows


def _cap_rows(m, lib, arc_values_only=False):
    """Each pin's rise/fall_capacitance (the state where that edge moves Y,
    else the mean of the others), capacitance (their mean), and the ranges:
    every simulated state inside its range (widened by the band), and each
    value inside its own range.  With arc_values_only, values only for
    edges that move the output (the kit's cells define the others their
    own way)."""
    rows = []
    row = lambda *a, **k: rows.append(Row(m["cell"], m["corner"], *a, **k))
    caps = {}
    for c in m["caps"]:
        caps.setdefault((c["pin"], c["edge"]), []).append(c)
    seen = {}
    for (pname, edge), cs in sorted(caps.items()):
        pin = lib.one("pin", pname)
        arc = [c["cap"] for c in cs if c["kind"] == "arc"]
        entry = f"{edge}_capacitance"
        if arc_values_only and not arc:
            lv = None
        else:
            sim = sum(arc or [c["cap"] for c in cs]) / len(arc or cs)
            seen[(pname, edge)] = sim
            if entry not in pin.attrs:
                row(entry, pname, None, sim, False, "missing")
                continue
            lv = pin.number(entry)
            row(entry, pname, lv, sim, within("capacitance", lv, sim))
        rng = pin.complex.get(f"{entry}_range")
        if not rng:
            row(f"{entry}_range", pname, None, None, False, "missing")
            continue
        lo, hi = (float(x) for x in rng[0])
        if lv is not None and not lo <= lv <= hi:
            row(f"{entry}_range", f"{pname} ({lo:g}, {hi:g})", lv, None, False,
                f"{entry} {lv:g} outside its own range")
        for c in cs:
            b = AUDIT["capacitance"].limit
            inside = lo <= c["cap"] * (1 + b) and c["cap"] <= hi * (1 + b)
            near = lo if abs(c["cap"] - lo) < abs(c["cap"] - hi) else hi
            row(f"{entry}_range", f"{pname} ({lo:g}, {hi:g}) in {c['state']} ({c['kind']})", near, c["cap"],
                inside, "" if inside else "outside the range by more than the band")
    for pname in sorted({k[0] for k in seen}):
        both = [seen[(pname, e)] for e in ("rise", "fall") if (pname, e) in seen]
        if arc_values_only and len(both) < 2:
            continue
        sim = sum(both) / len(both)
        lv = lib.one("pin", pname).number("capacitance")
        row("capacitance", pname, lv, sim, within("capacitance", lv, sim))
    return rows


def _leak_rows(m, lib, output):
    """Each state's leakage_power and the cell's mean."""
    rows = []
    row = lambda *a, **k: rows.append(Row(m["cell"], m["corner"], *a, **k))
    whens = [(parse_when(g.attrs["when"]), g.number("value"), g.attrs["when"]) for g in lib.find("leakage_power")]
    for e in m["leak"]:
        v, y = state_of(e["state"])
        vals = dict(v, **{output: y})
        # a when names every pin it needs: the output too where the inputs
        # leave it open (a state-holding cell), not where they set it
        match = [(lv, w) for lits, lv, w in whens if all(vals.get(k) == x for k, x in lits.items())]
        if not e["held"]:
            row("leakage_power", e["when"], None, e["pw"], False, "the state did not hold")
        elif len(match) != 1:
            row("leakage_power", e["when"], None, e["pw"], False, f"{len(match)} leakage_power groups hold here")
        else:
            row("leakage_power", match[0][1], match[0][0], e["pw"], within("leakage", match[0][0], e["pw"]))
    mean = sum(e["pw"] for e in m["leak"]) / len(m["leak"])
    lv = lib.number("cell_leakage_power")
    row("cell_leakage_power", f"mean of {len(m['leak'])} states", lv, mean, within("leakage", lv, mean))
    return rows


def _senses_and_roles(m, y_pin, output):
    """Each timing group's sense against the way Y moved in simulation, and
    its type against the role its pin played: a control's fall that moved Y
    to the forced value from every state, while data edges under the low
    control left Y there, is a clear (preset) arc; every other arc is
    combinational, a control's release with the `when` of the states in
    which it moved Y."""
    rows = []
    row = lambda *a, **k: rows.append(Row(m["cell"], m["corner"], *a, **k))
    sims = {}
    for a in m["arcs"]:
        if a.get("out_edge"):
            sims.setdefault(a["pin"], set()).add((a["ein"], a["out_edge"], a["state"]))
    held_under = {}
    for h in m.get("holds", []):
        held_under.setdefault(h["c"], []).append(h["held"])
    covered = set()
    for g in y_pin.find("timing"):
        pin, ttype = g.attrs.get("related_pin"), g.attrs.get("timing_type", "combinational")
        if ttype not in ("combinational", "clear", "preset"):
            continue
        edges = {k.split("_")[1] for k in ("cell_rise", "cell_fall") if g.find(k)}
        when = parse_when(g.attrs["when"]) if "when" in g.attrs else {}
        mine = {(ein, eout, st) for ein, eout, st in sims.get(pin, set()) if eout in edges and
                all(state_of(st)[0].get(k) == x for k, x in when.items())}
        covered |= {(pin, s) for s in mine}
        where = f"{pin} -> {output} ({ttype})"
        if not mine:
            row("timing_sense", where, g.attrs.get("timing_sense"), None, False, "no simulated arc moves Y so")
            continue
        same = {ein == eout for ein, eout, _ in mine}
        sense = "non_unate" if len(same) == 2 else "positive_unate" if same == {True} else "negative_unate"
        row("timing_sense", where, g.attrs.get("timing_sense"), sense, g.attrs.get("timing_sense") == sense)
        role = "combinational"
        if pin in CONTROLS and {(ein, eout) for ein, eout, _ in mine} == \
                {("fall", "rise" if CONTROLS[pin][1] else "fall")}:
            forced_everywhere = len(mine) == len([a for a in m["arcs"] if a["pin"] == pin and a["ein"] == "fall"
                                                  and a["i"] == m["points"][0][0] and a["j"] == m["points"][0][1]])
            if forced_everywhere and held_under.get(pin) and all(held_under[pin]):
                role = CONTROLS[pin][0]
        row("timing_type", where, ttype, role, ttype == role)
        if when:
            moved = {tuple(sorted((k, x) for k, x in state_of(st)[0].items() if k != pin)) for _, _, st in mine}
            others = {tuple(sorted((k, x) for k, x in state_of(st)[0].items() if k != pin))
                      for e, _, st in sims.get(pin, set()) if e in {ein for ein, _, _ in mine}}
            row("timing_type", f"{where} when {g.attrs['when']}", g.attrs["when"], len(moved),
                moved == others, "the when is every state in which the edge moved Y")
    missing = {(p, s) for p, ss in sims.items() for s in ss} - covered
    if missing:
        row("timing_sense", "arcs", None, len(missing), False,
            "simulated arcs no timing group holds: " + ", ".join(f"{p} {s[0]}->{s[1]} in {s[2]}" for p, s in
                                                                 sorted(missing)))
    return rows


def _switch(points):
    """Where the outcome switches along (x, passed), passing above it:
    ('between', midpoint) of the last failing copy and the next, or
    ('below', smallest x) where every copy passed, ('above', largest x)
    where every copy failed."""
    pts = sorted(points)
    fails = [k for k, (_, ok) in enumerate(pts) if not ok]
    if not fails:
        return "below", pts[0][0]
    if fails[-1] == len(pts) - 1:
        return "above", pts[-1][0]
    return "between", (pts[fails[-1]][0] + pts[fails[-1] + 1][0]) / 2


def _judge(cases, lv, b):
    """(estimate, ok, note) of a table value lv against copies on either
    side of it, in each of `cases` (lists of (x, passed), passing above the
    switch; the value must bound the latest switch of all cases): outside
    the band only on evidence, a copy that passed at lv - b or less in every
    case (the table too pessimistic) or one that failed at lv + b or more (too
    optimistic); else the latest switch, where the copies bracket it."""
    if any(not ok and x >= lv + b for pts in cases for x, ok in pts):
        worst = max(x for pts in cases for x, ok in pts if not ok)
        return worst, False, f"fails at {worst:.4g}, past the band above the table"
    if all(any(ok and x <= lv - b for x, ok in pts) for pts in cases):
        best = max(min(x for x, ok in pts if ok) for pts in cases)
        return best, False, f"passes at {best:.4g}, past the band below the table"
    sw = [_switch(pts) for pts in cases]
    if any(kind == "above" for kind, _ in sw) or not any(kind == "between" for kind, _ in sw):
        return None, False, "undecided: the copies do not reach one band from the table"
    est = max(x for kind, x in sw if kind == "between")
    return est, abs(lv - est) <= b, ""


def _constraints(m, lib):
    rows = []
    row = lambda *a, **k: rows.append(Row(m["cell"], m["corner"], *a, **k))
    groups = {}
    for r in m["races"]:
        if r.get("missing"):
            row("recovery", r["race"], None, None, False, "no recovery or removal group for a race the cell has")
            continue
        groups.setdefault((r["race"], r["i"], r["j"], r["check"]), []).append(r)
    for (race, i, j, check), rs in sorted(groups.items()):
        r0 = rs[0]
        tb = constraint_table(lib, r0["c"], r0["d"], check, r0["dedge"])
        sc = sum(r["slew_c"] for r in rs) / len(rs)
        sd = sum(r["slew_d"] for r in rs) / len(rs)
        where = f"{race} at ({r0['sc']}, {r0['sd']})"
        entry = f"{check}_{'rising' if r0['dedge'] == 'rise' else 'falling'}"
        if tb is None:
            row(entry, where, None, None, False, "the group is missing")
            continue
        lv = tb.at(sc, sd)
        # removal in the same orientation as recovery: x = -offset passes above
        sign = 1 if check == "recovery" else -1
        est, ok, note = _judge([[(sign * r["delta"], r[f"{check}_ok"]) for r in rs]], lv, band("constraint", lv))
        row(entry, where, lv, est, ok, note)
    pulses = {}
    for p in m["pulses"]:
        if p.get("missing"):
            row("min_pulse_width", p["pulse"], None, None, False, "no min_pulse_width for a control")
            continue
        pulses.setdefault((p["c"], p["i"]), {}).setdefault(p["pulse"], []).append(p)
    for (c, i), cases in sorted(pulses.items()):
        tb = mpw_table(lib, c)
        slew = sum(p["slew"] for ps in cases.values() for p in ps) / sum(len(ps) for ps in cases.values())
        lv = tb.at(slew)
        est, ok, note = _judge([[(p["width"], p["ok"]) for p in ps] for ps in cases.values()], lv,
                               band("constraint", lv))
        row("min_pulse_width", f"{c} at {tb.index_1[i]} (worst of {len(cases)} states)", lv, est, ok, note)
    return rows


def report_rows(m, ref_arcs, report_text):
    """[Row]: the library table's delay, energy, leakage and input
    capacitance of one cell against the audit's own figures (same
    definitions: delay the mean of the mean rise and mean fall delay of the
    data arcs, energy the mean supply energy of a data arc's output edge,
    leakage the mean over the stable states, each data pin's capacitance
    the mean of its rise and fall)."""
    cell = m["cell"]
    line = re.search(rf"^\| {cell} \| (\d+) \| [\d.]+ \| \d+ \| ([^|]*) \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \|",
                     report_text, re.M)
    rows = []
    row = lambda *a, **k: rows.append(Row(cell, m["corner"], *a, **k))
    if not line:
        row("report", "library table", None, None, False, "no row for the cell")
        return rows
    mean = lambda xs: sum(xs) / len(xs)
    d = [mean([a["delay"] for a in ref_arcs if a["eout"] == e]) for e in ("rise", "fall")]
    row("report delay", "mean of rise and fall, ps", float(line.group(3)), mean(d) * 1e3,
        within("delay", float(line.group(3)) * 1e-3, mean(d)))
    e = mean([a["energy"] for a in ref_arcs])
    row("report energy", "per output edge, fJ", float(line.group(4)), e, within("energy", float(line.group(4)), e))
    leak = mean([x["pw"] for x in m["leak"]])
    row("report leakage", "mean over the states, pW", float(line.group(5)), leak,
        within("leakage", float(line.group(5)), leak))
    for pin, cap in re.findall(r"(\w+) ([\d.]+)", line.group(2)):
        own = [c["cap"] for c in m["caps"] if c["pin"] == pin and c["kind"] == "arc"]
        sim = mean(own) * 1e3
        row("report input cap", f"{pin}, fF", float(cap), sim, within("capacitance", float(cap), sim))
    return rows


def summary(rows):
    """{(entry kind, corner): (points, median |error| %, worst error %, failures)}."""
    out = {}
    for r in rows:
        out.setdefault((family(r.entry), r.corner), []).append(r)
    res = {}
    for k, rs in sorted(out.items()):
        errs = sorted(abs(r.error) for r in rs if r.error is not None)
        worst = max((r for r in rs if r.error is not None), key=lambda r: abs(r.error), default=None)
        res[k] = (len(rs), errs[len(errs) // 2] if errs else None, worst.error if worst else None,
                  sum(1 for r in rs if not r.ok))
    return res


def family(entry):
    """recovery_rising -> recovery, ...: the entry types of the summary."""
    for f in ("recovery", "removal"):
        if entry.startswith(f):
            return f
    return entry


def compare_kit(ms, kit_text):
    """[Row] of a kit cell against the kit's Liberty, by the same bands, on
    the netlist the kit's figures follow: capacitance on Magic's extraction
    (the kit's include the pins' wiring); delay, transition, leakage and
    energy on the kit's schematic netlist (Magic's wiring slows
    sg13g2_dlhq_1 by 13-17% at small loads, and adds C*V^2 of the output's
    wiring to every energy).  Energy per cycle of the output: a pin's rise
    and fall, each moving it, less the load's C*V^2, against the kit's
    rise_power plus fall_power plus the pin's own internal power without a
    `when`."""
    m, sch = ms["extracted"], ms["schematic"]
    _, cells = AL.library(kit_text)
    lib = cells[m["cell"]]
    out = KIT_CELLS[m["cell"]][1]
    y_pin = lib.one("pin", out)
    rows = _arc_rows(sch, y_pin, out) + _cap_rows(m, lib, arc_values_only=True) + _leak_rows(sch, lib, out)
    leak = {e["state"]: e["pw"] * 1e-12 for e in sch["leak"]}
    vdd = sch["vdd"]
    by = {}
    for a in sch["arcs"]:
        if a.get("out_edge") == a["eout"]:
            by.setdefault((a["pin"], a["i"], a["j"]), {})[a["ein"]] = a
    for (pin, i, j), edges in sorted(by.items()):
        if set(edges) != {"rise", "fall"}:
            continue
        load = sch["loads"][j]
        sim = sum(_internal(a, leak) for a in edges.values()) - load * vdd * vdd * 1e3
        ip = [g for g in y_pin.find("internal_power") if g.attrs.get("related_pin") == pin][0]
        own = [g for g in lib.one("pin", pin).find("internal_power") if "when" not in g.attrs]
        slew = sum(a["in_slew"] for a in edges.values()) / 2
        lv = (AL.table(ip.one("rise_power")).at(slew, load) + AL.table(ip.one("fall_power")).at(slew, load) +
              sum(AL.table(g.one(k)).at(slew) for g in own for k in ("rise_power", "fall_power"))) * 1e3
        rows.append(Row(m["cell"], m["corner"], "energy per cycle", f"{pin} at ({sch['slews'][i]}, {load})", lv,
                        sim, within("energy", lv, sim), "schematic netlist, fJ"))
    return rows


# --- the report ------------------------------------------------------------------------

def all_rows(res, lib_dir, report_text):
    """(rows of our cells, rows of the library table, rows of the kit cells)."""
    from ..characterisation.bench import kit_liberty
    from ..views.liberty import file_name
    texts = {}
    ours, table, kit = [], [], []
    for (name, corner), m in sorted(res["cells"].items()):
        if corner not in texts:
            texts[corner] = open(os.path.join(lib_dir, file_name(corner))).read()
        ours += compare(m, texts[corner])
        if "reference" in m:
            table += report_rows(m, m["reference"], report_text)
    for (name, corner), ms in sorted(res["kit"].items()):
        kit += compare_kit(ms, open(kit_liberty(corner)).read())
    return ours, table, kit


def _fmt(v):
    if v is None:
        return "-"
    if isinstance(v, float):
        return f"{v:.4g}"
    return str(v)


def _summary_table(rows, corners):
    L = ["| entry | corner | points | median abs. error | worst error | outside the band |",
         "|---|---|---|---|---|---|"]
    for (fam, corner), (n, med, worst, bad) in sorted(summary(rows).items(),
                                                        key=lambda kv: (kv[0][0], corners.index(kv[0][1]))):
        L.append(f"| {fam} | {corner} | {n} | {'-' if med is None else f'{med:.1f}%'} | "
                 f"{'-' if worst is None else f'{worst:+.1f}%'} | {bad} |")
    return L


def failures_table(rows):
    L = ["| cell | corner | entry | where | Liberty | simulated | error | note |", "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        if not r.ok:
            e = r.error
            L.append(f"| {r.cell} | {r.corner} | {r.entry} | {r.where} | {_fmt(r.liberty)} | {_fmt(r.sim)} | "
                     f"{'-' if e is None else f'{e:+.1f}%'} | {r.note} |")
    return L


FAMILIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
            "internal_power", "capacitance", "rise_capacitance", "fall_capacitance", "rise_capacitance_range",
            "fall_capacitance_range", "cell_leakage_power", "leakage_power", "recovery", "removal",
            "min_pulse_width", "timing_sense", "timing_type")


def write_report(res, rows, path, corners):
    import time
    ours, table, kit = rows
    bad = [r for r in ours if not r.ok]
    L = ["# Liberty audit", "",
         f"Regenerated by `make audit` ({time.strftime('%Y-%m-%d')}). A bench that shares no code with the "
         "characteriser (`link_muller/checks/audit_sim.py`, `audit_lib.py`, `audit.py`) re-simulates, for every "
         "cell at each of the six corners, a seeded sample of every entry type of the committed Liberty, and "
         "compares each with what a timing tool reads there (the table interpolated at the slews the bench "
         "made). Its inputs are driven by the kit's own inverters (Magic-extracted), states are reached by "
         "walking the inputs, and every figure is read from ngspice's raw waveforms by its own code. Bands, "
         "the larger of the two: delay and transition 10% or 3 ps; energy 15%; capacitance 10%; leakage 20%; "
         "recovery, removal and pulse width 10% or 5 ps. `docs/audit.md` says what each check proves.", "",
         "## The bench on the kit's own cells", "",
         "sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_dlhq_1 through the same bench, against the kit's Liberty, "
         "each figure on the netlist the kit's follow: capacitance on Magic's extraction (the kit's include the "
         "pins' wiring); delay, transition, leakage and energy per cycle on the kit's schematic netlist (Magic's "
         "wiring slows sg13g2_dlhq_1 by 13-17% at small loads and adds the output wiring's C V^2 to every "
         "energy). The energies that miss lie at the largest load, where the kit's own tables show no "
         "short-circuit energy at the slow corner (sg13g2_inv_1: 2.46 fJ a cycle at 18.6 ps and 2.53 fJ at "
         "2.5 ns).", ""]
    L += _summary_table(kit, corners)
    kbad = [r for r in kit if not r.ok]
    L += ["", f"Kit cell entries outside the band: {len(kbad)} of {len(kit)}", ""]
    L += [f"Kit cells outside the band, {f}: {sum(1 for r in kbad if family(r.entry) == f)}"
          for f in sorted({family(r.entry) for r in kit})] + [""]
    if kbad:
        L += ["### Kit cell entries outside the band", ""] + failures_table(kit) + [""]
    L += ["## Our Liberty", ""] + _summary_table(ours, corners)
    L += ["", f"Liberty entries outside their band: {len(bad)} of {len(ours)}", ""]
    fams = {}
    for r in bad:
        fams[family(r.entry)] = fams.get(family(r.entry), 0) + 1
    L += [f"Outside the band, {f}: {fams.get(f, 0)}" for f in FAMILIES] + [""]
    if bad:
        L += ["### Outside the band", ""] + failures_table(ours) + [""]
    L += ["## The library table of reports/characterisation.md", "",
          "Typical corner, 96.6 ps and 10 fF: the report's figures against the audit's own, same bands.", "",
          "| cell | figure | report | audit | error |", "|---|---|---|---|---|"]
    for r in table:
        L.append(f"| {r.cell} | {r.entry} ({r.where}) | {_fmt(r.liberty)} | {_fmt(r.sim)} | "
                 f"{'-' if r.error is None else f'{r.error:+.1f}%'}{'' if r.ok else ' OUTSIDE'} |")
    L += ["", f"Library table figures outside their band: {sum(1 for r in table if not r.ok)} of {len(table)}", "",
          f"Audit cost: {res['cpu']:.0f} core-s of ngspice ({len(res['cells'])} cell-corners, "
          f"{len(res['kit'])} kit cell-corners, the drivers' calibration included; the figure moves with the "
          "machine's load)", "", "| decks | core-s |", "|---|---|"]
    L += [f"| {k} | {v:.0f} |" for k, v in sorted(res.get("by_kind", {}).items(), key=lambda kv: -kv[1])] + [""]
    from ..atomic import atomic_write
    atomic_write(path, "\n".join(L))


def reported_failures(text, part="ours"):
    """{(cell, corner, entry, where)} of the report's list of entries outside
    their band: our cells' ('ours') or the kit's ('kit')."""
    head = "### Outside the band" if part == "ours" else "### Kit cell entries outside the band"
    parts = text.split(head, 1)
    if len(parts) < 2:
        return set()
    body = parts[1].split("\n#", 1)[0]
    return {(c, k, e, w.strip()) for c, k, e, w in
            re.findall(r"^\| (\w+) \| (\w+) \| ([\w ]+?) \| ([^|]+) \|", body, re.M) if c != "cell"}
