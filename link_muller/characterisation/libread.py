"""Just enough of a Liberty reader to compare tables: cells, pins, timing groups."""
import math
import re
from functools import lru_cache


def _group_body(text, start):
    """Text between the '{' at/after start and its matching '}'."""
    i = text.index("{", start)
    depth = 0
    for k in range(i, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return text[i + 1:k]
    raise ValueError("unbalanced Liberty group")


def groups(text, kind):
    """[(name, body)] of the top-level groups `kind (name) { ... }` in text."""
    out = []
    pos = 0
    pat = re.compile(rf"\b{kind}\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{{")
    while True:
        m = pat.search(text, pos)
        if not m:
            return out
        body = _group_body(text, m.start())
        out.append((m.group(1), body))
        pos = m.start() + len(body) + 2


@lru_cache(maxsize=16)
def _cells(text):
    """{name: body} of every cell in a library's text (read once per text:
    walking a whole Liberty for each lookup made table checks take minutes)."""
    return dict(groups(text, "cell"))


def cell(text, name):
    body = _cells(text).get(name)
    if body is None:
        raise KeyError(name)
    return body


def table(body, kind):
    """values of table group `kind` (e.g. cell_rise) as a list of rows."""
    for _, tb in groups(body, kind):
        vals = re.search(r"values\s*\((.*?)\)\s*;", tb, re.S).group(1)
        rows = re.findall(r'"([^"]*)"', vals)
        return [[float(v) for v in r.split(",")] for r in rows]
    return None


def timing(cell_body, pin, related):
    """The timing groups of output `pin` related to input `related`."""
    for pn, pb in groups(cell_body, "pin"):
        if pn == pin:
            return [tb for _, tb in groups(pb, "timing")
                    if re.search(rf'related_pin\s*:\s*"{related}"', tb)]
    return []


def attr(body, name):
    m = re.search(rf"\b{name}\s*:\s*\"?([^;\"]+)\"?\s*;", body)
    return m.group(1).strip() if m else None


def index(body, kind, n=2):
    """index_n of table group `kind` as floats."""
    for _, tb in groups(body, kind):
        m = re.search(rf'index_{n}\s*\(\s*"([^"]+)"', tb)
        return [float(v) for v in m.group(1).split(",")]
    return None


def output_resistance(lib_text, name, skip=()):
    """{edge: kOhm} of a cell's output: the mean over its arcs (those related
    to a pin in `skip` left out) of the slope of delay against load between
    the table's two largest loads but one, at the second slew."""
    slopes = {}
    for _, pb in groups(cell(lib_text, name), "pin"):
        for _, tb in groups(pb, "timing"):
            if attr(tb, "related_pin") in skip:
                continue
            for edge in ("rise", "fall"):
                t = table(tb, f"cell_{edge}")
                if t:
                    ld = index(tb, f"cell_{edge}")
                    slopes.setdefault(edge, []).append((t[1][-1] - t[1][-3]) / (ld[-1] - ld[-3]))
    return {e: math.fsum(v) / len(v) for e, v in slopes.items()}
