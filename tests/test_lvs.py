"""The kit's LVS matches each cell's layout against its CDL, which is written
from the cell's transistor list and never from the layout.  All cells in one
run of the deck (deep, each cell its own circuit pair)."""
import pytest

from conftest import gds_of, lvs_cells
from link_muller import cells
from link_muller.checks import lvs
from link_muller.checks.gates import LVS


@pytest.fixture(scope="session")
def lvs_alone(lib):
    return lvs_cells("lvs_alone", lib, lambda: {n: gds_of(lib, n) for n in cells.names()})


@pytest.mark.parametrize("name", cells.names())
def test_lvs_matches_schematic(lvs_alone, name, record_property):
    ok, problems = lvs_alone[name]
    record_property("detail", "match" if ok else "; ".join(problems[:8]))
    assert LVS.ok(lvs.differences(ok, problems)), problems
