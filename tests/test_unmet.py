"""The one list of what is not yet met (unmet.toml): every figure row agrees
with the report it names and still misses its target, every cell, flow and
fault row names something not yet built or caught, and no row names nothing;
nothing in the test suite is skipped or expected to fail."""
import os

import pytest

from conftest import ROOT, work_dir
from link_muller import unmet
from link_muller.errors import LinkMullerError


def test_every_row_agrees_with_its_source_and_misses_its_target(record_property):
    rows = unmet.load()
    record_property("detail", f"{len(rows)} rows; " + "; ".join(
        f"{r['name']}: {r['value']} ({r['target']})" for r in rows if unmet.kind(r) == "figure"))
    assert unmet.check(rows) == []


# Targets met today, read the same way: each must stay met, or enter the list.
MET = [{"name": "layout and CDL of every cell", "target": "< 5", "source": "reports/bench.md",
        "command": "make bench",
        "origin": "issue 5: every layout and CDL builds in under 5 s (a benchmark since issue 19)",
        "pattern": r"Layout and CDL of every cell \(.*?\): ([\d.]+) s wall"},
       {"name": "make test on 2 cores", "target": "< 40", "source": "reports/times.md", "command": "make times",
        "pattern": r"make test on 2 cores: ([\d.]+) min", "origin": "issue 11, Performance"},
       {"name": "recovery/removal between table points", "target": "<= 1", "source": "reports/characterisation.md",
        "command": "make report", "origin": "issue 18: every race's off-grid point within 10% or 5 ps",
        "pattern": r"Worst error between table points against its band \(10% or 5 ps, the larger\): ([\d.]+)"},
       {"name": "delay ratios at slow and fast against typ", "target": "<= 0.05", "command": "make report",
        "source": "reports/characterisation.md", "origin": "issue 23: at ss and ff no worse than at typ by 0.05",
        "pattern": r"Largest rise of a delay ratio from typ to slow or fast: ([\d.]+)"},
       {"name": "lm_c2_1 energy", "target": "<= 20.06", "command": "make report",
        "source": "reports/characterisation.md", "origin": "issue 23: lm_c2_1 faster at no more energy than today",
        "pattern": r"^\| lm_c2_1 \| \d+ \| [\d.]+ \| \d+ \| [^|]+ \| [\d.]+ \| ([\d.]+) \|"}]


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


def test_a_row_whose_source_is_gone_is_caught():
    d = work_dir("unmet", "gone")
    row = _row(d, "0.115")
    os.unlink(os.path.join(d, "reports", "x.md"))
    assert [p for p in unmet.check([row], d) if "missing; run `make bench`" in p]


# Rows of the other kinds, on made-up cells, flows and tests that can never
# exist; the cell list is passed in, tests/ and flows/ live in a work folder.
NOCELL = "lm_nocell_1"
NOTEST = "tests/test_nothing_here.py::test_a_fault_no_one_makes_is_caught"


def _tests(d, *funcs):
    """d/tests/test_nothing_here.py defining funcs."""
    os.makedirs(os.path.join(d, "tests"), exist_ok=True)
    with open(os.path.join(d, "tests", "test_nothing_here.py"), "w") as f:
        f.write("".join(f"def {fn}():\n    pass\n\n\n" for fn in funcs))


def test_a_cell_row_passes_while_the_cell_list_lacks_it():
    assert unmet.check([{"name": NOCELL, "cell": NOCELL, "origin": "test"}], work_dir("unmet", "cell"), []) == []


def test_a_cell_row_whose_cell_exists_is_caught():
    assert unmet.check([{"name": NOCELL, "cell": NOCELL, "origin": "test"}], work_dir("unmet", "cell"),
                       [NOCELL]) == [f"{NOCELL}: built: remove the row"]


def test_a_flow_row_passes_until_its_config_exists_then_is_caught():
    d = work_dir("unmet", "flow")
    row = {"name": "flows/noflow", "flow": "noflow", "origin": "test"}
    config = os.path.join(d, "flows", "noflow", "config.mk")
    os.makedirs(os.path.dirname(config), exist_ok=True)
    if os.path.exists(config):
        os.unlink(config)
    assert unmet.check([row], d, []) == []
    open(config, "w").close()
    assert unmet.check([row], d, []) == ["flows/noflow: built: remove the row"]


def _fault(**k):
    return dict({"name": "no fault", "fault": "no fault", "test": NOTEST, "origin": "test"}, **k)


def test_a_fault_row_passes_while_its_test_is_not_written():
    d = work_dir("unmet", "fault_open")
    _tests(d, "test_something_else")
    assert unmet.check([_fault()], d, []) == []


def test_a_fault_row_whose_test_exists_is_caught():
    d = work_dir("unmet", "fault_caught")
    _tests(d, "test_something_else", NOTEST.split("::")[1])
    assert [p for p in unmet.check([_fault()], d, []) if "catches it: remove the row" in p]


def test_a_fault_row_stays_while_its_cell_is_not_built_and_goes_once_it_is():
    d = work_dir("unmet", "fault_cell")
    _tests(d, NOTEST.split("::")[1])
    assert unmet.check([_fault(cell=NOCELL)], d, []) == []
    assert unmet.check([_fault(cell=NOCELL)], d, [NOCELL])


def test_a_row_naming_nothing_is_caught():
    assert unmet.check([{"name": "a wish", "origin": "test"}], work_dir("unmet", "nothing"), []) == \
        ["a wish: names no cell, figure, fault or flow"]


def test_a_fault_row_whose_test_is_no_test_id_is_refused():
    d = work_dir("unmet", "bad_test")
    with open(os.path.join(d, "unmet.toml"), "w") as f:
        f.write('[[row]]\nfault = "x"\ntest = "tests/test_x.py::helper"\norigin = "test"\n')
    with pytest.raises(LinkMullerError, match="is not tests/"):
        unmet.load(os.path.join(d, "unmet.toml"))


def _pending(d, reported=None):
    """A figure row of an unbuilt cell; its source says `reported`, or is absent."""
    row = dict(_row(d, reported or "0"), cell=NOCELL, value="-")
    if reported is None:
        os.unlink(os.path.join(d, "reports", "x.md"))
    return row


def test_a_pending_figure_of_an_unbuilt_cell_passes():
    assert unmet.check([_pending(work_dir("unmet", "pending"))], work_dir("unmet", "pending"), []) == []


def test_a_pending_figure_with_a_typed_value_is_caught():
    d = work_dir("unmet", "pending_typed")
    assert unmet.check([dict(_pending(d), value="0.115")], d, [])


def test_a_pending_figure_whose_cell_exists_but_source_is_missing_is_caught():
    d = work_dir("unmet", "pending_built")
    assert [p for p in unmet.check([_pending(d)], d, [NOCELL]) if "run `make bench`" in p]


def test_a_pending_figure_whose_cell_exists_needs_its_value():
    d = work_dir("unmet", "pending_value")
    assert [p for p in unmet.check([_pending(d, "0.115")], d, [NOCELL]) if "the list says -" in p]
    assert unmet.check([dict(_pending(d, "0.115"), value="0.115")], d, [NOCELL]) == []


def test_the_table_shows_every_kind():
    d = work_dir("unmet", "table")
    rows = [_row(d, "0.115"), {"name": NOCELL, "cell": NOCELL, "origin": "o"}, _pending(d, "0"),
            {"name": "flows/noflow", "flow": "noflow", "origin": "o"}, _fault(), {"name": "a wish", "origin": "o"}]
    t = unmet.table(rows)
    assert all(h in t for h in ("Figures not yet met (2)", "Cells not yet built", "Flows not yet built (1)",
                                "Faults not yet caught (1)", "Rows naming no cell")), t
    assert NOTEST in t and "- (no lm_nocell_1 yet)" in t and "flows/noflow/config.mk" in t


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
