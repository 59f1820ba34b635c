"""The kit's DRC, full rule set, finds nothing on each cell alone and in the
abutment array (beside itself, beside kit cells, mirrored both ways)."""
import json
import os

import pytest

from conftest import gds_of, shared, work_dir
from link_muller import cells
from link_muller.checks import abut, drc
from link_muller.checks.gates import DRC


@pytest.fixture(scope="session")
def drc_alone(lib):
    """{cell: {rule: violations}}: every cell alone, all in one run of the deck
    (drc.run_cells), once for all workers."""
    def make(d):
        res = drc.run_cells({n: gds_of(lib, n) for n in cells.names()}, os.path.join(d, "run"))
        with open(os.path.join(d, "res.json"), "w") as f:
            json.dump(res, f)
    with open(os.path.join(shared("drc_alone", make), "res.json")) as f:
        return json.load(f)


@pytest.mark.parametrize("name", cells.names())
def test_drc_clean_alone(drc_alone, name, record_property):
    res = drc_alone[name]
    record_property("detail", drc.describe(res))
    assert DRC.ok(sum(res.values())), drc.describe(res)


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
    assert DRC.ok(sum(res.values())), drc.describe(res)
