"""The audit's own Liberty reader: a parse of the whole file into groups and
attributes, and the table lookup a timing tool does (bilinear inside the
table, linear beyond its last points).  Written apart from the
characteriser's reader (characterisation.libread), so that a fault in one
is not hidden by the same fault in the other."""
import re
from dataclasses import dataclass, field

_TOKEN = re.compile(r'\s*(?:(\"(?:[^"\\]|\\.)*\")|([{}();:,])|([^\s{}();:,"]+))', re.S)


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)        # simple attribute -> value (str)
    complex: dict = field(default_factory=dict)      # complex attribute -> [args]
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        """The child groups of that kind (and first argument)."""
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        got = self.find(kind, name)
        if len(got) != 1:
            raise KeyError(f"{self.kind} {self.args}: {len(got)} groups {kind} {name or ''}")
        return got[0]

    def number(self, attr):
        return float(self.attrs[attr])


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    pos = 0
    while True:
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip():
                raise ValueError(f"Liberty: cannot read at {text[pos:pos + 40]!r}")
            return
        pos = m.end()
        s, p, w = m.groups()
        yield ("str", s[1:-1]) if s is not None else ("p", p) if p is not None else ("w", w)


def parse(text):
    """The library group of a Liberty text."""
    toks = list(_tokens(text))
    k = 0

    def expect(p):
        nonlocal k
        if toks[k] != ("p", p):
            raise ValueError(f"Liberty: expected {p!r}, found {toks[k][1]!r}")
        k += 1

    def body(group):
        nonlocal k
        while toks[k] != ("p", "}"):
            name = toks[k][1]
            k += 1
            if toks[k] == ("p", ":"):
                k += 1
                val = []
                while toks[k] != ("p", ";"):
                    val.append(toks[k][1])
                    k += 1
                k += 1
                group.attrs[name] = " ".join(val)
                continue
            expect("(")
            args = []
            while toks[k] != ("p", ")"):
                if toks[k] != ("p", ","):
                    args.append(toks[k][1])
                k += 1
            k += 1
            if toks[k] == ("p", "{"):
                k += 1
                child = Group(name, args)
                body(child)
                expect("}")
                group.groups.append(child)
            else:
                if toks[k] == ("p", ";"):
                    k += 1
                group.complex.setdefault(name, []).append(args)

    top = Group("file", [])
    body_tokens_end = len(toks)
    toks.append(("p", "}"))
    body(top)
    if k != body_tokens_end:
        raise ValueError("Liberty: unbalanced braces")
    return top.one("library")


@dataclass
class Table:
    index_1: list
    index_2: list        # [] for a one-axis table
    values: list         # rows over index_1

    def at(self, x, y=None):
        """The value a tool reads at (x, y): bilinear between the points,
        linear beyond the ends."""
        def seg(axis, v):
            if len(axis) == 1:
                return 0, 0.0
            i = max(0, min(len(axis) - 2, sum(1 for a in axis[1:-1] if a <= v)))
            return i, (v - axis[i]) / (axis[i + 1] - axis[i])
        i, u = seg(self.index_1, x)
        if not self.index_2:
            col = [r[0] for r in self.values]
            return col[0] if len(col) == 1 else col[i] + u * (col[i + 1] - col[i])
        j, v = seg(self.index_2, y)
        t = self.values
        return ((1 - u) * (1 - v) * t[i][j] + u * (1 - v) * t[i + 1][j] + (1 - u) * v * t[i][j + 1]
                + u * v * t[i + 1][j + 1])


def table(group, templates=None):
    """A table group (cell_rise, rise_constraint, ...) as a Table; its axes
    from the group, else from its template."""
    def axis(n):
        if f"index_{n}" in group.complex:
            return [float(v) for v in group.complex[f"index_{n}"][0][0].split(",")]
        if templates and group.args and group.args[0] in templates:
            return templates[group.args[0]].get(n, [])
        return []
    rows = [[float(v) for v in r.split(",")] for r in group.complex["values"][0]]
    i1, i2 = axis(1), axis(2)
    if len(rows) == 1 and len(i1) == len(rows[0]) and not i2:
        rows = [[v] for v in rows[0]]         # a one-axis table written as one row
    return Table(i1, i2, rows)


def library(text):
    """(library group, {cell name: cell group})."""
    lib = parse(text)
    return lib, {g.args[0]: g for g in lib.find("cell")}
