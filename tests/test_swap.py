"""Drives of one family swap in place: every cell's Liberty footprint is its
family's name (in_place_swap_mode match_footprint), and OpenROAD's resizer
finds exactly the family's drives as equivalent, never another behaviour."""
import os
import re

from conftest import ROOT, work_dir
from link_muller import cells
from link_muller.checks import views as V
from link_muller.views import liberty

LEF = os.path.join(ROOT, "library", "link_muller.lef")
LIB = os.path.join(ROOT, "library", liberty.file_name("typ"))


def family(name):
    return name.rsplit("_", 1)[0]


def test_resizer_swaps_exactly_the_drives_of_one_family(record_property):
    got = V.equiv_cells(LEF, LIB, cells.names(), work_dir("swap", "ours"))
    record_property("detail", "; ".join(f"{c}: {' '.join(sorted(e))}" for c, e in sorted(got.items()) if len(e) > 1))
    for c in cells.names():
        assert got[c] == {n for n in cells.names() if family(n) == family(c)}, c
    assert any(len(e) > 1 for e in got.values())


def test_a_drive_with_another_footprint_is_not_swapped():
    d = work_dir("swap", "damaged")
    text = open(LIB).read()
    damaged = re.sub(r'(cell \(lm_c2_2\) \{.*?cell_footprint : ")lm_c2(")', r"\1lm_c2x\2", text, count=1, flags=re.S)
    assert damaged != text
    path = os.path.join(d, "damaged.lib")
    with open(path, "w") as f:
        f.write(damaged)
    got = V.equiv_cells(LEF, path, ["lm_c2_1", "lm_c2_2"], d)
    assert got["lm_c2_1"] == {"lm_c2_1"}
