"""Pins as other tools read them: Magic, extracting a cell the way its users
do (the kit's magicrc, no `port makeall`), finds every pin as a port; every
label lies on plain Metal1 of its pin; each output pin carries the kit's
antenna data, computed from the layout."""
import os
import re

import klayout.db as db
import pytest

from conftest import gds_of, work_dir
from link_muller import cells
from link_muller.checks import mutate, pins
from link_muller.checks.gates import ANTENNA, LABELS, MAGIC_PORTS
from link_muller.technology import kit_file
from link_muller.views import lef
from test_damage import damaged


@pytest.mark.parametrize("name", cells.names())
def test_plain_magic_extraction_has_every_pin_as_a_port(lib, name, record_property):
    cell, ly, top = lib[name]
    ports = pins.plain_magic_ports(gds_of(lib, name), name, work_dir("magic_plain", name))
    record_property("detail", " ".join(ports))
    assert MAGIC_PORTS.ok(len(set(ports) ^ set(cell.pins))) and sorted(ports) == sorted(cell.pins)


@pytest.mark.parametrize("name", cells.names())
def test_every_label_sits_on_plain_metal1_of_its_pin(lib, name):
    cell, ly, top = lib[name]
    assert LABELS.ok(len(pins.label_problems(ly, top, cell.pins)))


def test_pins_drawn_as_polygons_lose_ports_in_magic(lib, record_property):
    """The library's pins before this check: one merged polygon per net.  Magic
    takes one trapezoid of it as the port and drops A and Y of lm_c2_1."""
    name = "lm_c2_1"
    gds = damaged(lib, "pin_polygons", lambda ly, c: mutate.merge_pin_shapes(ly, c), name)
    ports = pins.plain_magic_ports(gds, name, work_dir("magic_plain", "damaged"))
    record_property("detail", " ".join(ports))
    assert not MAGIC_PORTS.ok(len(set(ports) ^ set(cells.get(name).pins)))


def test_label_moved_onto_a_contact_is_caught(lib):
    name = "lm_c2_1"
    cell, ly, top = lib[name]
    gds = damaged(lib, "label_on_cont",
                  lambda l, c: mutate.move_label(l, c, "A", mutate.contact_on_pin(l, c, "A")), name)
    dl = db.Layout()
    dl.read(gds)
    problems = pins.label_problems(dl, dl.cell(name), cell.pins)
    assert not LABELS.ok(len(problems)) and all("A: label" in p and "contact" in p for p in problems)


def _lef_pins(text, macro):
    m = re.search(rf"^MACRO {macro}\b(.*?)^END {macro}\b", text, re.S | re.M)
    return {p.group(1): p.group(2) for p in re.finditer(r"PIN (\S+)(.*?)END \1\b", m.group(1), re.S)}


def _antenna_problems(lef_text, lib, name):
    """[problem] where an output's ANTENNADIFFAREA is missing or is not the
    drain diffusion its Metal1 contacts in the layout; and the values seen."""
    cell, ly, top = lib[name]
    pins_lef = _lef_pins(lef_text, name)
    nets, _ = lef.net_metal1(ly, top)
    bad, seen = [], []
    for out in cell.outputs:
        m = re.search(r"ANTENNADIFFAREA ([\d.]+) LAYER Metal1", pins_lef[out])
        want = lef.diff_areas(ly, top, {out: nets[out]})[out]
        if not m or want <= 0 or not ANTENNA.ok(float(m.group(1)), want):
            bad.append(f"{name}.{out}: ANTENNADIFFAREA {m.group(1) if m else 'missing'}, layout {want:.4f} um2")
        seen.append(f"{out} {want:.4f} um2")
    return bad, seen


@pytest.mark.parametrize("name", cells.names())
def test_output_antenna_diff_area_is_the_layouts(lib, layout_views, name, record_property):
    """ANTENNADIFFAREA on every output: the drain diffusion the pin's Metal1
    contacts.  Without it OpenROAD holds the net to the bare-gate limit."""
    bad, seen = _antenna_problems(open(os.path.join(layout_views, "link_muller.lef")).read(), lib, name)
    record_property("detail", ", ".join(seen))
    assert bad == []


@pytest.mark.parametrize("side", (1, -1), ids=("high", "low"))
def test_an_antenna_diff_area_one_unit_off_or_missing_is_caught(lib, layout_views, side):
    """lm_c2_1's ANTENNADIFFAREA one printed unit (ANTENNA.step) up or down."""
    text = open(os.path.join(layout_views, "link_muller.lef")).read()
    m = re.search(r"(MACRO lm_c2_1\b.*?ANTENNADIFFAREA )([\d.]+)( LAYER Metal1 ;\n)", text, re.S)
    digits = len(m.group(2).split(".")[1])
    assert ANTENNA.step == 10 ** -digits, "the gate's step is the LEF's printed unit"
    off = text[:m.start(2)] + f"{float(m.group(2)) + side * ANTENNA.step:.{digits}f}" + text[m.end(2):]
    missing = text[:m.start(1) + len(m.group(1)) - len("ANTENNADIFFAREA ")].rstrip(" ") + text[m.end(3):]
    assert _antenna_problems(text, lib, "lm_c2_1")[0] == []
    assert _antenna_problems(off, lib, "lm_c2_1")[0] and _antenna_problems(missing, lib, "lm_c2_1")[0]


def test_diff_area_method_reproduces_the_kits_lef():
    """The same computation on the kit's own GDS gives the kit's LEF value for
    every output pin that has one."""
    text = open(kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")).read()
    ly = db.Layout()
    ly.read(kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"))
    compared = 0
    for m in re.finditer(r"^MACRO (\S+)(.*?)^END \1\b", text, re.S | re.M):
        top = ly.cell(m.group(1))
        for pin, body in _lef_pins(text, m.group(1)).items():
            a = re.search(r"ANTENNADIFFAREA ([\d.]+)", body)
            if not a or top is None:
                continue
            nets, _ = lef.net_metal1(ly, top)
            assert ANTENNA.ok(float(a.group(1)), lef.diff_areas(ly, top, {pin: nets[pin]})[pin])
            compared += 1
    assert compared >= 70
