"""Shared fixtures: the library rebuilt from source once per test worker, and
one progress line per check with its result and time."""
import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from link_muller import cells, library  # noqa: E402

# Set before xdist starts its workers, so all of them see the same run start.
os.environ.setdefault("LM_TEST_START", str(time.time()))


def work_dir(*parts):
    worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
    d = os.path.join(ROOT, "build", "test", worker, *parts)
    os.makedirs(d, exist_ok=True)
    return d


@pytest.fixture(scope="session")
def lib():
    """{name: (cell, layout, top)} rebuilt from source; GDS/CDL under build/test."""
    out = work_dir("lib")
    built = {}
    for n in cells.names():
        built[n] = library.build_cell(n, out)
    built["_dir"] = out
    return built


def case_dir(case):
    """An issue's case folder, c-<ID>, where the issues keep them: $LM_CASES,
    else shared/cases beside this checkout, else the machine's
    /work/shared/cases.  Missing, the test that reads it fails."""
    roots = [os.environ.get("LM_CASES"), os.path.join(os.path.dirname(ROOT), "shared", "cases"),
             "/work/shared/cases"]
    for r in filter(None, roots):
        if os.path.isdir(os.path.join(r, case)):
            return os.path.join(r, case)
    raise FileNotFoundError(f"case {case} is in none of {', '.join(filter(None, roots))}")


def tcl_blocks(path, heading=None):
    """The ```tcl blocks of a Markdown file as printed, those under the
    heading (its text, up to the next heading of any level) if one is given."""
    blocks, fence, under = [], None, heading is None
    for ln in open(path).read().splitlines(keepends=True):
        if fence is not None:
            if ln.rstrip() == "```":
                if under and fence[0] == "tcl":
                    blocks.append("".join(fence[1:]))
                fence = None
            else:
                fence.append(ln)
        elif ln.startswith("```"):
            fence = [ln[3:].strip()]
        elif ln.startswith("#") and heading is not None:
            under = ln.lstrip("#").strip() == heading
    return blocks


def sta_recipe(reads, recipe, tag):
    """OpenSTA on a recipe as printed, after `reads` (a design's Liberty,
    netlist, parasitics, SDC) and with the Tcl variable LM_ROOT set to this
    checkout, as the README's recipes take it: its output up to the marker
    printed after the recipe (none: an error)."""
    from link_muller.flows import orfs
    text = orfs.sta(f"{reads}set LM_ROOT {ROOT}\n{recipe}\nputs LM_RECIPE_END\nexit\n",
                    work_dir("recipes", tag), tag)
    ends = [m.start() for m in re.finditer(r"^LM_RECIPE_END$", text, re.M)]
    assert len(ends) == 1, f"OpenSTA did not finish the recipe {tag}"
    return text[:ends[0]]


def gds_of(lib, name):
    return os.path.join(lib["_dir"], "gds", f"{name}.gds")


def cdl_of(lib, name):
    return os.path.join(lib["_dir"], "cdl", f"{name}.cdl")


def _cpu():
    """Core-seconds of this process and of every child it has waited for
    (ngspice, KLayout, the flows; a process pool's once it shuts down)."""
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


CPU_DIR = os.path.join(ROOT, "build", "test", "cpu")


def pytest_sessionstart(session):
    # a run that only collects leaves the last run's record alone
    if "PYTEST_XDIST_WORKER" not in os.environ and not session.config.option.collectonly:
        shutil.rmtree(CPU_DIR, ignore_errors=True)


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    """One line per test in build/test/cpu/<worker>.jsonl: its core-seconds,
    setup (shared fixtures) included, and when it ran; `make times` adds
    them up per cell."""
    t0, w0 = _cpu(), time.time()
    yield
    _record(os.environ.get("PYTEST_XDIST_WORKER", "main"), item.nodeid, t0, w0)


def _record(file, name, cpu0, wall0):
    """A line of build/test/cpu/<file>.jsonl: core-seconds and wall span since cpu0, wall0."""
    os.makedirs(CPU_DIR, exist_ok=True)
    with open(os.path.join(CPU_DIR, f"{file}.jsonl"), "a") as f:
        f.write(json.dumps({"test": name, "cpu": round(_cpu() - cpu0, 2), "start": round(wall0, 1),
                            "end": round(time.time(), 1)}) + "\n")


def pytest_collection_modifyitems(config, items):
    """Where a test needs the characterised library, its build starts now, in
    the background (one for all workers): it is the longest single piece of
    work, and started by the first test that needs it (pytest-xdist hands
    each worker a run of consecutive tests, test_views.py's come late) it
    would end the run alone."""
    if config.option.collectonly or not any("views" in getattr(item, "fixturenames", ()) for item in items):
        return
    try:
        fd = os.open(os.path.join(shared_dir("views"), f".started-{_session_start()}"), os.O_CREAT | os.O_EXCL)
    except FileExistsError:
        return                   # another worker started it
    os.close(fd)
    with open(os.path.join(shared_dir("views"), "build.log"), "w") as log:
        _BACKGROUND.append(subprocess.Popen([sys.executable, os.path.abspath(__file__), "views"], cwd=ROOT,
                                            stdout=log, stderr=subprocess.STDOUT, start_new_session=True))


_BACKGROUND = []


def pytest_sessionfinish(session, exitstatus):
    """The background build is waited for; a run cut short (-x, ^C) stops it
    and its ngspice runs."""
    for proc in _BACKGROUND:
        if session.shouldstop or session.shouldfail or exitstatus == pytest.ExitCode.INTERRUPTED:
            try:
                os.killpg(proc.pid, signal.SIGTERM)
            except ProcessLookupError:
                pass
        proc.wait()


SETUP_SHOWN = 5.0     # s: a setup this long (a fixture built for the test) gets a line of its own


def pytest_runtest_logreport(report):
    name = report.nodeid.split("::")[-1]
    if report.when == "setup" and report.passed and report.duration >= SETUP_SHOWN:
        sys.stdout.write(f"\n{name:60s} setup {report.duration:6.1f} s")
        return
    if report.when != "call" and not (report.when == "setup" and report.failed):
        return
    verdict = "PASS" if report.passed else ("SKIP" if report.skipped else "FAIL")
    line = f"{name:60s} {verdict}  {report.duration:6.1f} s"
    for key, val in report.user_properties:
        if key == "detail":
            line += f"  [{val}]"
    sys.stdout.write("\n" + line)
    sys.stdout.flush()


def shared_dir(name):
    d = os.path.join(ROOT, "build", "test", "shared", name)
    os.makedirs(d, exist_ok=True)
    return d


def shared(name, make):
    """Run make(dir) once for all test workers (file lock), return dir."""
    import fcntl
    d = shared_dir(name)
    with open(os.path.join(d, ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = os.path.join(d, ".done")
        if not os.path.exists(done) or os.path.getmtime(done) < _session_start():
            make(d)
            with open(done, "w") as f:
                f.write(str(time.time()))
    return d


def _session_start():
    """Start of this test run (the controller's), so each run rebuilds once."""
    return float(os.environ.setdefault("LM_TEST_START", str(time.time())))


@pytest.fixture(scope="session")
def layout_views():
    """GDS, CDL, LEF and Verilog of the whole library, rebuilt from source
    (no characterisation: seconds)."""
    def make(d):
        library.build(d, log=lambda *_: None, characterise=False)
    return shared("layout_views", make)


def _build_views(d):
    library.build(d, log=lambda *_: None)


@pytest.fixture(scope="session")
def views():
    """The whole library with every view, rebuilt from source (characterisation
    included); the build started in the background at collection, and a
    test waits for it here (or builds it, if that build failed)."""
    return shared("views", _build_views)


if __name__ == "__main__" and sys.argv[1:] == ["views"]:
    # the background build: its core-seconds go on record as a test's would
    t0, w0 = _cpu(), time.time()
    shared("views", _build_views)
    _record("views", "views (the library characterised, in the background)", t0, w0)


@pytest.fixture(scope="session")
def subjects(lib):
    """Every cell extracted by Magic (devices and parasitic capacitance)."""
    from link_muller.characterisation import run
    return {n: run.subject_from_gds(lib[n][0], gds_of(lib, n), work_dir("extract")) for n in cells.names()}


def lvs_views(tag, make_views):
    """The kit's LVS of many cells in one run (checks.lvs.run_cells), once for
    all workers: make_views() gives {cell or copy: (GDS, CDL text, pins)}
    (called only by the worker that runs it); returns {name: (match,
    [problems])}."""
    from link_muller.checks import lvs

    def make(d):
        with open(os.path.join(d, "res.json"), "w") as f:
            json.dump(lvs.run_cells(make_views(), os.path.join(d, "run")), f)
    with open(os.path.join(shared(tag, make), "res.json")) as f:
        return {n: tuple(v) for n, v in json.load(f).items()}


def lvs_cells(tag, lib, gds_by_name):
    """lvs_views of each cell's GDS from gds_by_name() against its own CDL."""
    return lvs_views(tag, lambda: {n: (g, open(cdl_of(lib, n)).read(), cells.get(n).pins)
                                   for n, g in gds_by_name().items()})
