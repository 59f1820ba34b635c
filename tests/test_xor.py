"""No cell of ours is a kit cell (XOR of Activ, GatPoly, Metal1, both orientations)."""
import klayout.db as db
import pytest

from link_muller import cells
from link_muller.checks import xor


@pytest.fixture(scope="module")
def kit():
    return xor.kit_layout()


@pytest.mark.parametrize("name", cells.names())
def test_cell_differs_from_every_kit_cell(lib, kit, name, record_property):
    _, ly, top = lib[name]
    equal, closest = xor.compare(ly, top, kit)
    record_property("detail", f"closest {closest[0]}/{closest[1]} XOR {closest[2]:.2f} um2")
    assert equal == []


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
