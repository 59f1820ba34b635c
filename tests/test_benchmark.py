"""What the library's runs cost is measured by benchmarks (`make bench`,
`make times`), never by a timed test; these check how the figures are made."""
import os
import re
import subprocess
import sys

from conftest import ROOT, work_dir
from link_muller import benchmark, cells


def _records(*rows):
    return [{"test": t, "cpu": c} for t, c in rows]


def test_a_test_naming_a_cell_and_the_characterisation_count_towards_the_cells():
    recs = _records(("views (the library characterised, in the background)", 1200.0),
                    ("tests/test_lvs.py::test_lvs_matches_schematic[lm_c2_1]", 10.0),
                    ("tests/test_audit.py::test_every_liberty_entry_within_its_band[lm_c2r_2-typ]", 30.0),
                    ("tests/test_block.py::test_block_reaches_6_final_with_no_routing_violation", 600.0),
                    ("tests/test_views.py::test_a_drive_2_slower_than_its_drive_1_is_caught", 5.0))
    total, fixed, per_cell = benchmark.test_cost(recs, ["lm_c2_1", "lm_c2r_2", "lm_c3_1"])
    assert total == 1845.0
    assert fixed == 605.0
    assert per_cell == 1240.0 / 3


def test_a_cell_name_inside_a_longer_one_is_not_that_cell():
    """lm_c2_1 names no cell lm_c2 (a family prefix) nor lm_c2_10."""
    recs = _records(("tests/test_views.py::test_drive_2_is_faster_than_drive_1_at_drive_1s_largest_load[lm_c2]", 7.0),
                    ("tests/test_x.py::test_y[lm_c2_10]", 3.0))
    assert benchmark.test_cost(recs, ["lm_c2_1"]) == (10.0, 10.0, 0.0)


def test_make_test_records_each_test_s_core_seconds_and_its_children_s(monkeypatch, tmp_path):
    """The record hook (conftest) around a stand-in test that spends CPU in
    this process and in a child: both are on its line (in a folder of its
    own, not this run's record)."""
    import json
    import resource
    import conftest
    monkeypatch.setattr(conftest, "CPU_DIR", str(tmp_path))

    class Item:
        nodeid = "tests/test_benchmark.py::stand_in"
    hook = conftest.pytest_runtest_protocol(Item(), None)
    next(hook)
    s0 = resource.getrusage(resource.RUSAGE_SELF)
    sum(i * i for i in range(2_000_000))
    s1 = resource.getrusage(resource.RUSAGE_SELF)
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(2_000_000))"], check=True)
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        hook.send(None)
    except StopIteration:
        pass
    worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
    rows = [json.loads(ln) for ln in open(os.path.join(conftest.CPU_DIR, f"{worker}.jsonl"))]
    mine = [r for r in rows if r["test"] == Item.nodeid][-1]
    spent = (s1.ru_utime + s1.ru_stime) - (s0.ru_utime + s0.ru_stime)
    child = (c1.ru_utime + c1.ru_stime) - (c0.ru_utime + c0.ru_stime)
    assert spent and child
    assert mine["cpu"] >= round(spent + child, 2)      # the hook rounds to 10 ms
    assert mine["end"] >= mine["start"]


def test_bench_with_an_unknown_corner_gives_one_line_and_writes_nothing():
    out = os.path.join(work_dir("bench_bad"), "bench.md")
    r = subprocess.run([sys.executable, "-m", "link_muller", "bench", "lm_c2_1", "--corners", "nokit_tt",
                        "--out", out, "--work", work_dir("bench_bad", "work")], cwd=ROOT, capture_output=True,
                       text=True)
    assert r.returncode != 0
    assert r.stderr.strip().count("\n") == 0 and "unknown corner 'nokit_tt'" in r.stderr
    assert not os.path.exists(out)


def test_bench_with_an_unknown_cell_gives_one_line():
    r = subprocess.run([sys.executable, "-m", "link_muller", "bench", "lm_nokit_1", "--out",
                        os.path.join(work_dir("bench_bad"), "b.md")], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0 and r.stderr.strip().count("\n") == 0
    assert "lm_nokit_1" in r.stderr
    assert "lm_nokit_1" not in cells.names()


def test_the_readme_says_what_24_cells_would_take_as_the_report_does():
    """The README's word on a library of 24 cells is reports/times.md's."""
    def said(path):
        m = re.search(r"A\s+library\s+of\s+24\s+cells:\s+make\s+test\s+on\s+2\s+cores\s+(\d+)\s+min",
                      open(os.path.join(ROOT, path)).read())
        return m and m.group(1)
    assert benchmark.PREDICT_CELLS == 24
    assert said("reports/times.md") and said("reports/times.md") == said("README.md")
