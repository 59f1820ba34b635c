"""No cell of ours is a kit cell, nor a lightly edited or moved one: the XOR
(Activ, GatPoly, Metal1, both orientations, the kit cell at every offset
tried, inside its footprint) against every kit cell exceeds gates.KIT_XOR."""
import os
import re

import klayout.db as db
import pytest

from conftest import case_dir
from link_muller import cells
from link_muller.checks import xor
from link_muller.checks.gates import KIT_XOR
from link_muller.errors import LinkMullerError
from link_muller.pcells import layer_index
from link_muller.technology import tech


@pytest.fixture(scope="module")
def kit():
    return xor.kit_layout()


@pytest.mark.parametrize("name", cells.names())
def test_cell_differs_from_every_kit_cell(lib, kit, name, record_property):
    _, ly, top = lib[name]
    equal, closest = xor.compare(ly, top, kit)
    record_property("detail", f"closest {closest[0]}/{closest[1]} XOR {closest[2]:.2f} um2")
    assert equal == [] and KIT_XOR.ok(closest[2])


@pytest.mark.parametrize("orient", ["R0", "MY"])
def test_a_renamed_kit_cell_is_caught(kit, orient):
    ly = db.Layout()
    ly.dbu = kit.dbu
    fake = ly.create_cell("lm_fake")
    src = kit.cell("sg13g2_nand2_1")
    fake.copy_tree(src)
    if orient == "MY":
        w = src.bbox_per_layer(kit.layer(189, 4)).width()
        fake.transform(db.Trans(db.Trans.M90, w, 0))
    equal, _ = xor.compare(ly, fake, kit)
    assert f"sg13g2_nand2_1/{orient}" in equal


@pytest.mark.parametrize("extra, copy", [(0.0, True), (KIT_XOR.limit, True), (KIT_XOR.limit + KIT_XOR.step, False)],
                         ids=["as is", "at the limit", "one step past"])
def test_a_kit_cell_with_an_edit_up_to_the_limit_is_caught(kit, extra, copy):
    """sg13g2_nand2_1 with `extra` um2 of GatPoly drawn inside its footprint,
    where it has none: a strip of 0.9 um2 between its two gates and the rest
    under it, along the cell's bottom edge.  A copy up to the limit, not one
    a step beyond."""
    ly = db.Layout()
    ly.dbu = kit.dbu
    fake = ly.create_cell("lm_fake")
    src = kit.cell("sg13g2_nand2_1")
    fake.copy_tree(src)
    if extra:
        first = min((p.bbox() for p in db.Region(src.begin_shapes_rec(layer_index(kit, "GatPoly"))).each()),
                    key=lambda b: b.left)
        x0 = first.right * ly.dbu + 0.02
        poly = fake.shapes(layer_index(ly, "GatPoly"))
        poly.insert(db.DBox(x0, 0.4, x0 + 0.3, 3.4))
        poly.insert(db.DBox(x0, 0.0, x0 + (extra - 0.9) / 0.4, 0.4))
    equal, closest = xor.compare(ly, fake, kit)
    assert closest[2] == pytest.approx(extra, abs=1e-6)
    assert ("sg13g2_nand2_1/R0" in equal) == copy


def _laid(kit, names, at, orient="R0", right=3, rails=True):
    """A made-up cell: the kit cells `names` side by side (each as drawn or
    mirrored), their three layers starting `at` um from the left edge of a
    boundary that ends `right` sites past them; with `rails`, Metal1 rails
    run across the whole boundary, as a cell drawn around the copy has them."""
    ly = db.Layout()
    ly.dbu = kit.dbu
    fake = ly.create_cell("lm_fake")
    x = round(at / kit.dbu)
    for name in names:
        src = kit.cell(name)
        w = src.bbox_per_layer(layer_index(kit, xor.BOUNDARY)).width()
        t = db.Trans(db.Trans.M90, x + w, 0) if orient == "MY" else db.Trans(x, 0)
        for k in xor.LAYERS:
            fake.shapes(layer_index(ly, k)).insert(db.Region(src.begin_shapes_rec(layer_index(kit, k))).transformed(t))
        x += w
    width = x + right * round(tech().site_w / kit.dbu)
    height = round(tech().row_h / kit.dbu)
    fake.shapes(layer_index(ly, xor.BOUNDARY)).insert(db.Box(0, 0, width, height))
    if rails:       # each rail reaches as far past the edge as the kit's Metal1 does, and as far inside
        m1 = kit.cell(names[0]).bbox_per_layer(layer_index(kit, "Metal1"))
        shapes = fake.shapes(layer_index(ly, "Metal1"))
        shapes.insert(db.Box(0, m1.bottom, width, -m1.bottom))
        shapes.insert(db.Box(0, 2 * height - m1.top, width, m1.top))
    return ly, fake


SITE = tech().site_w
MOVED = [  # (kit cells, left edge um, orientation, rails run across)
    (["sg13g2_nand2_1"], 2 * SITE, "R0", True),
    (["sg13g2_nand2_1"], 3 * SITE, "MY", True),
    (["sg13g2_o21ai_1"], 1 * SITE, "MY", False),
    (["sg13g2_inv_1"], 5 * SITE, "R0", True),
    (["sg13g2_nor2_1"], 1 * SITE + 0.105, "R0", True),      # off the sites too
    (["sg13g2_nand2_1", "sg13g2_inv_1"], 1 * SITE, "R0", True),
]


@pytest.mark.parametrize("names, at, orient, rails", MOVED,
                         ids=[f"{'+'.join(n[7:] for n in m[0])}-{m[1]:.3f}-{m[2]}-{'rails' if m[3] else 'bare'}"
                              for m in MOVED])
def test_a_kit_cell_moved_inside_a_wider_cell_is_caught(kit, names, at, orient, rails):
    ly, fake = _laid(kit, names, at, orient, rails=rails)
    equal, _ = xor.compare(ly, fake, kit)
    assert all(f"{n}/{orient}" in [e.split(" ")[0] for e in equal] for n in names), equal


def test_the_case_of_a_kit_cell_moved_one_site_is_a_copy(kit):
    """The issues' case c-xor-shifted, read where the issues keep it: the
    copy its README names is found, one site in."""
    case = case_dir("c-xor-shifted")
    named = re.search(r"is a copy of `(sg13g2_\w+)`", open(os.path.join(case, "README.md")).read())
    assert named, "the case's README names no kit cell"
    ly = db.Layout()
    ly.read(os.path.join(case, "lm_fake_1.gds"))
    equal, closest = xor.compare(ly, ly.cell("lm_fake_1"), kit)
    assert f"{named.group(1)}/R0 +0.480 um" in equal and closest[0] == named.group(1)
    assert not KIT_XOR.ok(closest[2])


def test_a_layout_in_another_database_unit_is_refused(kit):
    ly = db.Layout()
    ly.dbu = kit.dbu / 2
    with pytest.raises(LinkMullerError):
        xor.compare(ly, ly.create_cell("lm_fake"), kit)
