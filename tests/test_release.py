"""make release: refused while unmet.toml holds a row; from a copy of the list
emptied for the test, an archive that unpacks, checks against its SHA256SUMS
and is used by the tools a user brings, and that regenerates byte for byte."""
import hashlib
import os
import re
import shutil
import subprocess
import sys
import tarfile

import pytest

from conftest import ROOT, shared, work_dir
from link_muller import __version__, cells, library, release, unmet
from link_muller.checks import lvs, views as V
from link_muller.views import liberty


def test_release_is_refused_while_the_list_holds_rows():
    rows = unmet.load()
    r = subprocess.run([sys.executable, "-m", "link_muller", "release", "--out", work_dir("release", "refused")],
                       cwd=ROOT, capture_output=True, text=True)
    lines = r.stderr.strip().splitlines()
    assert rows and r.returncode != 0
    assert len(lines) == 1 and all(row["name"] in lines[0] for row in rows), r.stderr
    assert not [f for f in os.listdir(work_dir("release", "refused")) if f.endswith(".tar.gz")]


def _empty_list(d):
    path = os.path.join(d, "unmet.toml")
    with open(path, "w") as f:
        f.write("# emptied for the test\n")
    return path


@pytest.fixture(scope="session")
def archive():
    """The release built from an emptied list (once for all workers), unpacked."""
    def make(d):
        out = release.release(os.path.join(d, "out"), list_path=_empty_list(d), log=lambda *_: None)
        with tarfile.open(out) as t:
            t.extractall(os.path.join(d, "unpacked"), filter="data")
    d = shared("release", make)
    return os.path.join(d, "out", f"link_muller-{__version__}.tar.gz"), \
        os.path.join(d, "unpacked", f"link_muller-{__version__}")


def test_release_unpacks_with_every_view_and_its_checksums(archive):
    _, top = archive
    want = ["gds/link_muller.gds", "cdl/link_muller.cdl", "lef/link_muller.lef", "verilog/link_muller.v",
            "verilog/link_muller_blackbox.v", "klayout/link_muller/pcells.py", "USAGE.md",
            "reports/characterisation.md"] + [f"lib/{liberty.file_name(c)}" for c in library.LIB_CORNERS]
    assert all(os.path.exists(os.path.join(top, w)) for w in want)
    sums = [ln.split("  ") for ln in open(os.path.join(top, "SHA256SUMS")).read().splitlines()]
    assert {p for _, p in sums} == {os.path.relpath(os.path.join(d, f), top) for d, _, fs in os.walk(top)
                                    for f in fs if f != "SHA256SUMS"}
    for h, p in sums:
        assert hashlib.sha256(open(os.path.join(top, p), "rb").read()).hexdigest() == h, p
    for p in ["lef/link_muller.lef"] + [f"lib/{liberty.file_name(c)}" for c in library.LIB_CORNERS]:
        assert __version__ in open(os.path.join(top, p)).read(2000), p


def test_openroad_reads_the_released_lef(archive):
    masters = V.openroad_masters(os.path.join(archive[1], "lef", "link_muller.lef"), work_dir("release", "lef"))
    assert set(masters) == set(cells.names())


def test_opensta_reads_the_released_liberty(archive):
    for c in library.LIB_CORNERS:
        arcs = V.sta_arcs(os.path.join(archive[1], "lib", liberty.file_name(c)), cells.names(),
                          work_dir("release", "sta", c))
        assert set(arcs) == set(cells.names()) and all(arcs.values())


def test_kit_lvs_matches_the_released_gds_against_the_released_cdl(archive):
    ok, problems = lvs.run_cell(os.path.join(archive[1], "gds", "link_muller.gds"),
                                os.path.join(archive[1], "cdl", "link_muller.cdl"), "lm_c2r_1",
                                cells.get("lm_c2r_1").pins, work_dir("release", "lvs"))
    assert ok, problems


def test_the_released_pcells_register_in_klayout(archive):
    """From a copy of the released klayout/ folder: importing writes
    __pycache__ beside the modules, which must not land in the unpacked
    release that the checksum test reads."""
    d = work_dir("release", "pcells")
    shutil.rmtree(os.path.join(d, "klayout"), ignore_errors=True)
    shutil.copytree(os.path.join(archive[1], "klayout"), os.path.join(d, "klayout"))
    code = ("import sys; sys.path.insert(0, sys.argv[1]); from link_muller import pcells; "
            "lib = pcells.register_library(); print(sorted(lib.layout().pcell_names()))")
    r = subprocess.run([sys.executable, "-c", code, os.path.join(d, "klayout")], capture_output=True,
                       text=True, cwd=d)
    assert r.returncode == 0 and "lm_mos" in r.stdout, r.stderr


def test_release_regenerates_byte_for_byte(archive):
    d = work_dir("release", "again")
    again = release.release(d, list_path=_empty_list(d), log=lambda *_: None)
    assert open(again, "rb").read() == open(archive[0], "rb").read()


def test_usage_is_the_readmes_section(archive):
    usage = open(os.path.join(archive[1], "USAGE.md")).read()
    readme = open(os.path.join(ROOT, "README.md")).read()
    assert re.search(r"^## Using the library\n", readme, re.M)
    assert usage.split("\n", 1)[1] in readme
