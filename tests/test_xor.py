"""No cell of ours is a kit cell, nor a lightly edited or moved one: the XOR
(Activ, GatPoly, Metal1, both orientations, the kit cell at every shift
across our boundary, inside its footprint) against every kit cell exceeds
gates.KIT_XOR."""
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


def _case(case, gds):
    """An issues' case, read where the issues keep it: the kit cell its
    README names as copied, and its layout and top cell (the file's name)."""
    folder = case_dir(case)
    named = re.search(r"is a copy of `(sg13g2_\w+)`", open(os.path.join(folder, "README.md")).read())
    assert named, f"the README of {case} names no kit cell"
    ly = db.Layout()
    ly.read(os.path.join(folder, gds))
    return named.group(1), ly, ly.cell(os.path.splitext(gds)[0])


def test_the_case_of_a_kit_cell_moved_one_site_is_a_copy(kit):
    """c-xor-shifted: the copy its README names is found, one site in."""
    name, ly, top = _case("c-xor-shifted", "lm_fake_1.gds")
    equal, closest = xor.compare(ly, top, kit)
    assert f"{name}/R0 +0.480 um" in equal and closest[0] == name
    assert not KIT_XOR.ok(closest[2])


def _edit(ly, fake, how):
    """Edit a laid copy at the shapes that a choice of shifts by feature
    would align: `first gate` draws 0.05 um of GatPoly along the left side
    of the leftmost gate, `every gate` 0.01 um along the left side of each,
    `first Metal1` 0.05 um along the left side of the leftmost Metal1 shape
    that touches neither rail."""
    layer = "Metal1" if how == "first Metal1" else "GatPoly"
    shapes = fake.shapes(layer_index(ly, layer))
    boxes = [p.bbox() for p in db.Region(shapes).merged().each()]
    if how == "first Metal1":
        boxes = [b for b in boxes if b.bottom > 0 and b.top < round(tech().row_h / ly.dbu)]
    grow = round((0.01 if how == "every gate" else 0.05) / ly.dbu)
    for b in boxes if how == "every gate" else [min(boxes, key=lambda b: b.left)]:
        shapes.insert(db.Box(b.left - grow, b.bottom, b.left, b.top))


EDITED = [  # (kit cell, left edge um, orientation, edit)
    ("sg13g2_nand2_1", SITE / 2, "R0", "first gate"),
    ("sg13g2_nand2_1", 2 * SITE + 0.105, "MY", "first gate"),
    ("sg13g2_nor2_1", SITE + 0.333, "R0", "every gate"),
    ("sg13g2_o21ai_1", 0.017, "MY", "every gate"),
    ("sg13g2_inv_1", 3 * SITE + 0.2, "R0", "first Metal1"),
    ("sg13g2_a21oi_1", SITE + 0.071, "MY", "first Metal1"),
]


@pytest.mark.parametrize("name, at, orient, how", EDITED,
                         ids=[f"{e[0][7:]}-{e[1]:.3f}-{e[2]}-{e[3].replace(' ', '-')}" for e in EDITED])
def test_a_kit_cell_moved_off_the_sites_and_edited_where_it_is_aligned_is_caught(kit, name, at, orient, how):
    """The kind of c-xor-offsite-edit: a kit cell moved off the sites, with
    an edit to the very shapes a choice of shifts by feature would align.
    The copy is found where it lies, its XOR the edit's area."""
    ly, fake = _laid(kit, [name], at, orient)
    drawn = {k: db.Region(fake.shapes(layer_index(ly, k))).merged() for k in xor.LAYERS}
    _edit(ly, fake, how)
    edit = sum((db.Region(fake.shapes(layer_index(ly, k))).merged() ^ drawn[k]).area() for k in xor.LAYERS)
    equal, closest = xor.compare(ly, fake, kit)
    if orient == "MY":      # measured in our cell mirrored about its boundary, 3 sites wider than the copy
        at = 3 * SITE
    assert f"{name}/{orient} {at:+.3f} um" in equal, (equal, closest)
    assert closest[:2] == (name, orient)
    assert (round(closest[2] / ly.dbu ** 2), round(closest[3] / ly.dbu)) == (edit, round(at / ly.dbu))


def test_the_case_of_a_kit_cell_moved_off_the_sites_and_edited_is_a_copy(kit):
    """c-xor-offsite-edit: the copy its README names is found at +0.240 um,
    its XOR the edit's 0.03 um2."""
    name, ly, top = _case("c-xor-offsite-edit", "lm_fake_2.gds")
    equal, closest = xor.compare(ly, top, kit)
    assert f"{name}/R0 +0.240 um" in equal
    assert closest[:2] == (name, "R0")
    assert (round(closest[2] / ly.dbu ** 2), round(closest[3] / ly.dbu)) == (30000, 240)     # 0.03 um2 at 0.240 um


@pytest.mark.parametrize("source, name, orient", [("c-xor-offsite-edit", "sg13g2_nand2_1", "R0"),
                                                  ("c-xor-offsite-edit", "sg13g2_nand2_1", "MY"),
                                                  ("lm_c2m_1", "sg13g2_inv_1", "R0"),
                                                  ("lm_c3p_1", "sg13g2_nand2_1", "MY")])
def test_the_walk_finds_the_least_xor_over_every_shift_of_one_database_unit(lib, kit, source, name, orient):
    """xor.least_xor walks the kinks of the XOR; KLayout's XOR inside the
    kit cell's footprint at every shift of one database unit across our
    boundary finds the same least area at the same shift (nearest 0)."""
    _, ly, top = _case(source, "lm_fake_2.gds") if source.startswith("c-") else lib[source]
    edge, laid = xor.ours(ly, top)
    mine = laid[orient]
    kc = kit.cell(name)
    theirs = xor._regions(kit, kc)
    foot = xor._footprint(kit, kc)
    lo, hi = edge.left - foot.right, edge.right - foot.left
    every = min((xor._xor(mine, theirs, dx, db.Region(foot.moved(dx, 0))), abs(dx), dx) for dx in range(lo, hi + 1))
    walked = xor.least_xor(xor.boxes(mine, "our"), xor.boxes(theirs, "the kit's", foot), foot, lo, hi)
    assert walked == (every[0], every[2])


@pytest.mark.parametrize("edited", ["right", "left"])
def test_of_two_copies_the_unedited_one_is_the_least(kit, edited):
    """Two nand2_1 side by side, one with 0.5 um2 of GatPoly drawn in it:
    the least XOR is the other's, 0, at its shift, whichever side it is on."""
    ly, fake = _laid(kit, ["sg13g2_nand2_1", "sg13g2_nand2_1"], SITE)
    w = kit.cell("sg13g2_nand2_1").bbox_per_layer(layer_index(kit, xor.BOUNDARY)).width() * ly.dbu
    first = min((p.bbox() for p in db.Region(kit.cell("sg13g2_nand2_1").begin_shapes_rec(
        layer_index(kit, "GatPoly"))).each()), key=lambda b: b.left)
    x0 = SITE + (w if edited == "right" else 0) + first.right * ly.dbu + 0.02
    fake.shapes(layer_index(ly, "GatPoly")).insert(db.DBox(x0, 1.0, x0 + 0.3, 1.0 + 0.5 / 0.3))
    _, closest = xor.compare(ly, fake, kit)
    at = SITE + (w if edited == "left" else 0)
    assert closest[:2] == ("sg13g2_nand2_1", "R0")
    assert (round(closest[2] / ly.dbu ** 2), round(closest[3] / ly.dbu)) == (0, round(at / ly.dbu))


def test_a_cell_without_a_boundary_is_refused(kit):
    ly = db.Layout()
    ly.dbu = kit.dbu
    fake = ly.create_cell("lm_fake")
    fake.copy_tree(kit.cell("sg13g2_nand2_1"))
    fake.shapes(layer_index(ly, xor.BOUNDARY)).clear()
    with pytest.raises(LinkMullerError, match="no prBoundary"):
        xor.compare(ly, fake, kit)


def test_a_shape_that_is_not_rectilinear_is_refused(kit):
    ly = db.Layout()
    ly.dbu = kit.dbu
    fake = ly.create_cell("lm_fake")
    fake.copy_tree(kit.cell("sg13g2_nand2_1"))
    fake.shapes(layer_index(ly, "Metal1")).insert(db.DPolygon([db.DPoint(0.2, 1.5), db.DPoint(0.6, 1.5),
                                                               db.DPoint(0.2, 1.9)]))
    with pytest.raises(LinkMullerError, match="not rectilinear"):
        xor.compare(ly, fake, kit)


def test_a_layout_in_another_database_unit_is_refused(kit):
    ly = db.Layout()
    ly.dbu = kit.dbu / 2
    with pytest.raises(LinkMullerError):
        xor.compare(ly, ly.create_cell("lm_fake"), kit)
