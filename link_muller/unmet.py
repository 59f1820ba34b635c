"""The one list of what the issues ask for and the library does not yet have
(unmet.toml).  Each row is of one kind, and each kind is measured, never typed:

figure  a target ("<= 0.8"), the value now, the command that measures it, the
        source that command writes (a committed report) and the pattern whose
        first group is the figure there.  A figure of a cell or flow not built
        yet is pending: its value is "-" and its source is read from the day
        the cell or flow exists.
cell    a cell the library's own list (cells.names()) does not hold yet.
flow    a flow whose flows/<flow>/config.mk does not exist yet.
fault   a damage the suite must catch, with the test that will catch it
        (tests/<file>.py::<function>): caught once that function exists (the
        suite runs it, so a green suite means it catches the fault) and the
        cell or flow it names, if any, exists.

check() reports every row that disagrees with what it measures, every row that
is done (it must then go) and every row that names none of these.
"""
import ast
import os
import re
import tomllib

from .errors import LinkMullerError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIST = os.path.join(ROOT, "unmet.toml")
PENDING = "-"
FIELDS = {"figure": ("name", "target", "value", "unit", "command", "source", "pattern", "origin"),
          "cell": ("cell", "origin"), "flow": ("flow", "origin"), "fault": ("fault", "test", "origin")}
OPS = {"<=": lambda v, t: v <= t, "<": lambda v, t: v < t, ">=": lambda v, t: v >= t, ">": lambda v, t: v > t}


def kind(row):
    """figure, cell, flow or fault; None for a row that names none of them."""
    for k, key in (("fault", "fault"), ("figure", "target"), ("cell", "cell"), ("flow", "flow")):
        if row.get(key):
            return k
    return None


def thing(row):
    """The cell or flow a row waits for, or None."""
    return row.get("cell") or (row.get("flow") and f"flows/{row['flow']}")


def label(row):
    """A name for a row that has none: its cell, flow or fault."""
    k, t = kind(row), thing(row)
    if k == "fault":
        return f"{t}: {row['fault']}" if t else row["fault"]
    return t if k in ("cell", "flow") else "(a row naming nothing)"


def load(path=LIST):
    with open(path, "rb") as f:
        rows = tomllib.load(f).get("row", [])
    for r in rows:
        k = kind(r)
        r.setdefault("name", label(r))
        missing = [f for f in FIELDS.get(k, ()) if f not in r]
        if missing:
            raise LinkMullerError(f"{path}: row {r['name']!r} lacks {', '.join(missing)}")
        if k == "figure":
            target(r)
        if k == "fault" and not re.fullmatch(r"tests/[\w/]+\.py::test_\w+", r["test"]):
            raise LinkMullerError(f"{path}: row {r['name']!r}: test {r['test']!r} is not tests/<file>.py::test_<name>")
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
        raise LinkMullerError(f"row {row['name']!r}: {row['pattern']!r} not found in {row['source']}; "
                              f"run `{row['command']}`")
    return float(m.group(1))


def met(row, value):
    op, t = target(row)
    return OPS[op](value, t)


def built(row, root, names):
    """Whether the cell or flow the row names exists (True if it names none)."""
    if row.get("cell"):
        return row["cell"] in names
    if row.get("flow"):
        return os.path.exists(os.path.join(root, "flows", row["flow"], "config.mk"))
    return True


def has_test(spec, root):
    """Whether tests/<file>.py::<function> is defined (read, not imported)."""
    path, func = spec.split("::")
    path = os.path.join(root, path)
    if not os.path.exists(path):
        return False
    tree = ast.parse(open(path).read(), path)
    return any(isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef)) and n.name == func for n in ast.walk(tree))


def _figure(r, root, done):
    if not done:
        return [] if r["value"] == PENDING else \
            [f"{r['name']}: the list says {r['value']}, but {thing(r)} is not built yet: say {PENDING!r}"]
    try:
        v = measured(r, root)
    except LinkMullerError as e:
        return [str(e)]
    bad = []
    if r["value"] == PENDING or float(r["value"]) != v:
        bad.append(f"{r['name']}: the list says {r['value']}, {r['source']} says {v:g}")
    if met(r, v):
        bad.append(f"{r['name']}: {r['source']} says {v:g}, which meets {r['target']}: remove the row")
    return bad


def check(rows, root=ROOT, names=None):
    """[problem] for every row that disagrees with what it measures, is done,
    or names nothing.  names: the library's cell list (cells.names()); root
    holds the sources, tests/ and flows/."""
    if names is None:
        from . import cells
        names = cells.names()
    bad = []
    for r in rows:
        k, done = kind(r), built(r, root, names)
        if k is None:
            bad.append(f"{r['name']}: names no cell, figure, fault or flow")
        elif k == "figure":
            bad += _figure(r, root, done)
        elif k == "fault" and done and has_test(r["test"], root):
            bad.append(f"{r['name']}: {r['test']} catches it: remove the row")
        elif k in ("cell", "flow") and done:
            bad.append(f"{r['name']}: built: remove the row")
    return bad


def row_for(name, rows=None):
    """The row of that name, or None."""
    return next((r for r in (rows if rows is not None else load()) if r["name"] == name), None)


def table(rows):
    """The list as Markdown tables, one per kind, for CI's log."""
    def now(r):
        unit = f" {r['unit']}" if r["unit"] else ""
        return f"{PENDING} (no {thing(r)} yet)" if r["value"] == PENDING else f"{r['value']}{unit}"
    sections = [
        ("figure", "Figures not yet met", ["figure", "target", "now", "measured by", "source", "from"],
         lambda r: [r["name"], f"{r['target']} {r['unit']}".strip(), now(r), f"`{r['command']}`", r["source"]]),
        ("cell", "Cells not yet built (not in cells.names())", ["cell", "from"], lambda r: [r["cell"]]),
        ("flow", "Flows not yet built", ["flow", "from"], lambda r: [f"flows/{r['flow']}/config.mk"]),
        ("fault", "Faults not yet caught", ["fault", "caught by the test", "from"],
         lambda r: [r["name"], f"`{r['test']}`"]),
        (None, "Rows naming no cell, figure, fault or flow", ["row", "from"], lambda r: [r["name"]]),
    ]
    L = [f"Not yet met ({len(rows)} rows, from unmet.toml)"]
    for k, title, head, cols in sections:
        mine = [r for r in rows if kind(r) == k]
        if mine or k == "figure":
            L += ["", f"{title} ({len(mine)}):", "", "| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
            L += ["| " + " | ".join(cols(r) + [r.get("origin", "")]) + " |" for r in mine] or \
                ["| (none) |" + " |" * (len(head) - 1)]
    return "\n".join(L)
