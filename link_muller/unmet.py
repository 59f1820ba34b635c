"""The one list of figures the library does not yet reach (unmet.toml).

Each row holds a target ("<= 0.8"), the value now, the command that measures
it, the source that command writes (a committed report) and the pattern
whose first group is the figure there.  The value is never typed alone:
check() reads every source and reports each row whose value disagrees with
it, or whose source already meets the target (the row must then go).
"""
import os
import re
import tomllib

from .errors import LinkMullerError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIST = os.path.join(ROOT, "unmet.toml")
FIELDS = ("name", "target", "value", "unit", "command", "source", "pattern", "origin")
OPS = {"<=": lambda v, t: v <= t, "<": lambda v, t: v < t, ">=": lambda v, t: v >= t, ">": lambda v, t: v > t}


def load(path=LIST):
    with open(path, "rb") as f:
        rows = tomllib.load(f).get("row", [])
    for r in rows:
        missing = [k for k in FIELDS if k not in r]
        if missing:
            raise LinkMullerError(f"{path}: row {r.get('name', '?')!r} lacks {', '.join(missing)}")
        target(r)
    return rows


def target(row):
    """(op, number) of a row's target."""
    m = re.fullmatch(r"\s*(<=|<|>=|>)\s*(-?[\d.]+)\s*", row["target"])
    if not m:
        raise LinkMullerError(f"row {row['name']!r}: target {row['target']!r} is not '<op> <number>'")
    return m.group(1), float(m.group(2))


def measured(row, root=ROOT):
    """The figure as the row's source holds it now."""
    path = os.path.join(root, row["source"])
    if not os.path.exists(path):
        raise LinkMullerError(f"row {row['name']!r}: source {row['source']} missing; run `{row['command']}`")
    m = re.search(row["pattern"], open(path).read(), re.M)
    if not m:
        raise LinkMullerError(f"row {row['name']!r}: {row['pattern']!r} not found in {row['source']}")
    return float(m.group(1))


def met(row, value):
    op, t = target(row)
    return OPS[op](value, t)


def check(rows, root=ROOT):
    """[problem] for every row whose value is not its source's, or whose
    source meets the target."""
    bad = []
    for r in rows:
        v = measured(r, root)
        if float(r["value"]) != v:
            bad.append(f"{r['name']}: the list says {r['value']}, {r['source']} says {v:g}")
        if met(r, v):
            bad.append(f"{r['name']}: {r['source']} says {v:g}, which meets {r['target']}: remove the row")
    return bad


def row_for(name, rows=None):
    """The row of that name, or None."""
    return next((r for r in (rows if rows is not None else load()) if r["name"] == name), None)


def table(rows):
    """The list as a Markdown table, for CI's log."""
    L = [f"Figures not yet met ({len(rows)}, from unmet.toml):", "",
         "| figure | target | now | measured by | source | from |", "|---|---|---|---|---|---|"]
    for r in rows:
        unit = f" {r['unit']}" if r["unit"] else ""
        L.append(f"| {r['name']} | {r['target']}{unit} | {r['value']}{unit} | `{r['command']}` | {r['source']} "
                 f"| {r['origin']} |")
    if not rows:
        L.append("| (none) | | | | | |")
    return "\n".join(L)
