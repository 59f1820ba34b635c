"""The generator: every cell rebuilds from source, fast, on the kit's rows,
and bad input gives a clear error with nothing half-written."""
import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, work_dir
from link_muller import cells, layout, library
from link_muller.checks import row
from link_muller.checks.gates import C2_1_SITES, ROW_HEIGHT, SITE_WIDTH
from link_muller.errors import LinkMullerError
from link_muller.netlist import Mos
from link_muller.technology import tech


def test_every_layout_and_cdl_builds():
    """Every cell's GDS and CDL, and the library files; how long it takes is a
    benchmark (`make bench`, reports/bench.md), not a test."""
    out = work_dir("speed")
    built = library.build(out, log=lambda *_: None, characterise=False)
    assert {c.name for c in built} == set(cells.names())
    assert os.path.exists(os.path.join(out, "link_muller.gds"))
    assert os.path.exists(os.path.join(out, "link_muller.cdl"))


@pytest.mark.parametrize("name", cells.names())
def test_cell_sits_on_the_kit_row(lib, name):
    t = tech()
    cell, ly, top = lib[name]
    assert row.problems(ly, top) == []
    labels = {s.text.string for s in top.shapes(ly.layer(*t.layer("Metal1.text"))).each() if s.is_text()}
    assert labels == set(cell.pins)
    pins = db.Region(top.shapes(ly.layer(*t.layer("Metal1.pin"))))
    m1 = db.Region(top.shapes(ly.layer(*t.layer("Metal1"))))
    assert not pins.is_empty() and (pins - m1).is_empty(), "pin shapes lie on drawn Metal1"


def _boundary_moved(lib, name, dx, dy):
    """A copy of the cell whose prBoundary's top right corner moved by (dx, dy) um."""
    _, ly, top = lib[name]
    copy = db.Layout()
    copy.dbu = ly.dbu
    c = copy.create_cell(name)
    c.copy_tree(top)
    li = copy.layer(*tech().layer("prBoundary.boundary"))
    b = c.bbox_per_layer(li)
    c.shapes(li).clear()
    c.shapes(li).insert(db.Box(b.left, b.bottom, b.right + round(dx / ly.dbu), b.top + round(dy / ly.dbu)))
    return copy, c


@pytest.mark.parametrize("dy", (ROW_HEIGHT.step, -ROW_HEIGHT.step))
def test_a_cell_one_database_unit_off_the_row_height_is_caught(lib, dy):
    assert row.problems(*_boundary_moved(lib, "lm_c2_1", 0, 0)) == []
    assert any("height" in p for p in row.problems(*_boundary_moved(lib, "lm_c2_1", 0, dy)))


def test_a_cell_one_grid_step_past_its_sites_is_caught(lib):
    site = tech().site_w
    assert row.problems(*_boundary_moved(lib, "lm_c2_1", site, 0)) == []          # one whole site more
    assert any("past a whole number" in p for p in row.problems(*_boundary_moved(lib, "lm_c2_1", SITE_WIDTH.step, 0)))


def test_c2_1_is_no_wider_than_8_sites(lib):
    _, ly, top = lib["lm_c2_1"]
    assert C2_1_SITES.ok(top.frame.sites)


def test_unknown_cell_is_a_clear_error():
    with pytest.raises(LinkMullerError, match="unknown cell 'lm_nope'"):
        cells.get("lm_nope")


def test_impossible_size_is_refused_and_writes_nothing(tmp_path):
    cell = cells.get("lm_c2_1")
    cell.devices = [Mos(d.name, d.kind, 5.0 if d.name == "MP_INV0" else d.w, d.l, d.d, d.g, d.s)
                    for d in cell.devices]
    with pytest.raises(LinkMullerError, match="MP_INV0: W=5.0 um does not fit"):
        layout.build(cell)
    r = subprocess.run([sys.executable, "-m", "link_muller", "build", "--out", str(tmp_path), "lm_c2_1", "lm_bad"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 2 and "unknown cell 'lm_bad'" in r.stderr
    assert not any(files for _, _, files in os.walk(tmp_path)), "no view written for a bad request"


def test_missing_kit_is_a_one_line_error(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "link_muller", "build", "--out", str(tmp_path / "o")],
                       cwd=ROOT, capture_output=True, text=True, env=env)
    assert r.returncode == 2
    assert r.stderr.strip().count("\n") == 0 and "no ihp-sg13g2 kit" in r.stderr


def test_pcells_place_from_the_klayout_library():
    from link_muller import pcells
    pcells.register_library()
    ly = db.Layout()
    ly.dbu = 0.001
    for name, params in (("lm_row", {"sites": 4}), ("lm_mos", {"kind": "p", "w": 0.8, "gates": 3}),
                         ("lm_gate_contact", {}), ("lm_diff_contacts", {"n": 2})):
        c = ly.create_cell(name, "link_muller", params)
        assert c is not None and not c.bbox().empty(), name
    row = ly.create_cell("lm_row", "link_muller", {"sites": 4})
    assert row.bbox_per_layer(ly.layer(*tech().layer("prBoundary.boundary"))).width() == 4 * 480


def test_nets_that_differ_only_in_case_are_refused():
    """SPICE and LVS fold case: an inner node m beside a pin M would be one net."""
    cell = cells.get("lm_c3m_1")
    cell.devices = [Mos(d.name, d.kind, d.w, d.l, "m" if d.d == "k" else d.d, d.g, "m" if d.s == "k" else d.s)
                    for d in cell.devices]
    with pytest.raises(LinkMullerError, match="differ only in case"):
        layout.build(cell)
