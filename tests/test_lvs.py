"""The kit's LVS matches each cell's layout against its CDL, which is written
from the cell's transistor list and never from the layout."""
import pytest

from conftest import cdl_of, gds_of, work_dir
from link_muller import cells
from link_muller.checks import lvs


@pytest.mark.parametrize("name", cells.names())
def test_lvs_matches_schematic(lib, name, record_property):
    ok, problems = lvs.run(gds_of(lib, name), cdl_of(lib, name), name, work_dir("lvs", name))
    record_property("detail", "match" if ok else "; ".join(problems[:8]))
    assert ok, problems
