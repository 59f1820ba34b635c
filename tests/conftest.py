"""Shared fixtures: the library rebuilt from source once per test worker, and
one progress line per check with its result and time."""
import os
import sys
import time

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from link_muller import cells, library  # noqa: E402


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


def gds_of(lib, name):
    return os.path.join(lib["_dir"], "gds", f"{name}.gds")


def cdl_of(lib, name):
    return os.path.join(lib["_dir"], "cdl", f"{name}.cdl")


def pytest_runtest_logreport(report):
    if report.when != "call" and not (report.when == "setup" and report.failed):
        return
    name = report.nodeid.split("::")[-1]
    verdict = "PASS" if report.passed else ("SKIP" if report.skipped else "FAIL")
    line = f"{name:60s} {verdict}  {report.duration:6.1f} s"
    for key, val in report.user_properties:
        if key == "detail":
            line += f"  [{val}]"
    sys.stdout.write("\n" + line)
    sys.stdout.flush()
