"""The kit's DRC, full rule set, finds nothing on each cell alone and in the
abutment array (beside itself, beside kit cells, mirrored both ways)."""
import pytest

from conftest import gds_of, work_dir
from link_muller import cells
from link_muller.checks import abut, drc


@pytest.mark.parametrize("name", cells.names())
def test_drc_clean_alone(lib, name, record_property):
    res = drc.run(gds_of(lib, name), name, work_dir("drc", name))
    record_property("detail", drc.describe(res))
    assert res == {}, drc.describe(res)


def test_drc_clean_in_abutment_array(lib, record_property):
    out = work_dir("abut")
    gds = f"{out}/lm_abut.gds"
    import klayout.db as db
    ly = db.Layout()
    for n in cells.names():
        ly.read(gds_of(lib, n))
    ly.write(f"{out}/ours.gds")
    top = abut.build(f"{out}/ours.gds", cells.names(), gds)
    res = drc.run(gds, top, work_dir("drc", "abut"))
    record_property("detail", drc.describe(res))
    assert res == {}, drc.describe(res)
