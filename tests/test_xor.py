"""No cell of ours is a kit cell, nor a lightly edited one: the XOR (Activ,
GatPoly, Metal1, both orientations) against every kit cell exceeds
gates.KIT_XOR."""
import klayout.db as db
import pytest

from link_muller import cells
from link_muller.checks import xor
from link_muller.checks.gates import KIT_XOR
from link_muller.pcells import layer_index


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
    """sg13g2_nand2_1 with a Metal1 patch of `extra` um2 beside it (1 um
    high): a copy up to the limit, not one a step beyond."""
    ly = db.Layout()
    ly.dbu = kit.dbu
    fake = ly.create_cell("lm_fake")
    src = kit.cell("sg13g2_nand2_1")
    fake.copy_tree(src)
    if extra:
        x0 = fake.bbox().right + 2000
        fake.shapes(layer_index(ly, "Metal1")).insert(db.DBox(x0 * ly.dbu, 0, x0 * ly.dbu + extra, 1.0))
    equal, closest = xor.compare(ly, fake, kit)
    assert closest[2] == pytest.approx(extra, abs=1e-6)
    assert ("sg13g2_nand2_1/R0" in equal) == copy
