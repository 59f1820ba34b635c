"""The one list of figures not yet met (unmet.toml): every row agrees with the
report it names and still misses its target; nothing in the test suite is
skipped or expected to fail."""
import os

import pytest

from conftest import ROOT, work_dir
from link_muller import unmet
from link_muller.errors import LinkMullerError


def test_every_row_agrees_with_its_source_and_misses_its_target(record_property):
    rows = unmet.load()
    record_property("detail", "; ".join(f"{r['name']}: {r['value']} ({r['target']})" for r in rows))
    assert unmet.check(rows) == []


# Targets met today, read the same way: each must stay met, or enter the list.
MET = [{"name": "make test on 2 cores", "target": "< 40", "source": "reports/times.md", "command": "make times",
        "pattern": r"make test on 2 cores: ([\d.]+) min", "origin": "issue 11, Performance"},
       {"name": "recovery/removal between table points", "target": "<= 1", "source": "reports/characterisation.md",
        "command": "make report", "origin": "issue 18: every race's off-grid point within 10% or 5 ps",
        "pattern": r"Worst error between table points against its band \(10% or 5 ps, the larger\): ([\d.]+)"}]


@pytest.mark.parametrize("target", MET, ids=[t["name"] for t in MET])
def test_a_met_target_is_still_met_or_in_the_list(target, record_property):
    v = unmet.measured(target)
    record_property("detail", f"{v:g} ({target['target']})")
    assert unmet.met(target, v) or unmet.row_for(target["name"]) is not None


def _row(d, reported):
    """A row like the list's, whose source (a report in d) says `reported`."""
    os.makedirs(os.path.join(d, "reports"), exist_ok=True)
    with open(os.path.join(d, "reports", "x.md"), "w") as f:
        f.write(f"# X\n\nAll kinds: {reported} core-s per table point\n")
    return {"name": "cost", "target": "<= 0.05", "value": "0.115", "unit": "core-s", "command": "make bench",
            "source": "reports/x.md", "pattern": r"All kinds: ([\d.]+) core-s per table point", "origin": "test"}


def test_a_row_agreeing_with_its_unmet_source_passes():
    d = work_dir("unmet", "agrees")
    assert unmet.check([_row(d, "0.115")], d) == []


def test_a_row_that_disagrees_with_its_source_is_caught():
    d = work_dir("unmet", "moved")
    assert any("the list says" in p for p in unmet.check([_row(d, "0.2")], d))


def test_a_row_whose_source_meets_its_target_is_caught():
    d = work_dir("unmet", "met")
    row = dict(_row(d, "0.04"), value="0.04")
    assert [p for p in unmet.check([row], d) if "remove the row" in p]


def test_a_row_whose_source_is_gone_is_an_error():
    d = work_dir("unmet", "gone")
    row = _row(d, "0.115")
    os.unlink(os.path.join(d, "reports", "x.md"))
    with pytest.raises(LinkMullerError, match="missing"):
        unmet.check([row], d)


FORBIDDEN = ["pytest." + "skip", "mark." + "skip", "skip" + "if", "x" + "fail", "importor" + "skip",
             "--" + "deselect", "-k " + "not"]


def _skips(paths):
    found = []
    for top in paths:
        for dirpath, _, files in os.walk(top):
            for f in files:
                if f.endswith((".py", ".ini", ".cfg", ".toml", "run", "Makefile")):
                    p = os.path.join(dirpath, f)
                    text = open(p, errors="replace").read()
                    found += [f"{os.path.relpath(p, ROOT)}: {w}" for w in FORBIDDEN if w in text]
    return found


def test_nothing_in_the_suite_is_skipped_or_expected_to_fail():
    assert _skips([os.path.join(ROOT, "tests"), os.path.join(ROOT, ".ci")]) + \
        [f"{f}: {w}" for f in ("Makefile", "pytest.ini") for w in FORBIDDEN
         if w in open(os.path.join(ROOT, f)).read()] == []


def test_a_skip_is_found():
    d = work_dir("unmet", "skip")
    with open(os.path.join(d, "test_x.py"), "w") as f:
        f.write("import pytest\n\n@pytest.mark." + "skip" + "if(True, reason='no tool')\ndef test_x():\n    pass\n")
    assert _skips([d])
