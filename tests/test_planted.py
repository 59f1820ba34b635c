"""The planted faults themselves: each patch in tests/faults/ says in its
first line that it is a deliberate test bug, is applied by a test (named in
its header), and applies exactly to today's product; one that no longer
applies, or lacks its header, is refused.  The product holds no switch
that exists only to be wrong."""
import os
import re
import subprocess

import pytest

import planted
from conftest import ROOT, work_dir
from link_muller import unmet

PATCHES = sorted(f[:-len(".patch")] for f in os.listdir(planted.FAULTS) if f.endswith(".patch"))


@pytest.mark.parametrize("fault", PATCHES)
def test_each_planted_fault_is_headed_applies_and_is_used_by_the_test_it_names(fault):
    text = open(os.path.join(planted.FAULTS, f"{fault}.patch")).read()
    head = text.split("\n--- ", 1)[0]
    named = re.findall(r"(tests/test_\w+\.py)::\s*(?:#\s*)?(test_\w+)", head.replace("\n# ", " "))
    assert text.startswith(planted.HEADER) and len(named) == 1
    test = f"{named[0][0]}::{named[0][1]}"
    assert unmet.has_test(test, ROOT) and f'"{fault}"' in open(os.path.join(ROOT, named[0][0])).read()
    planted.plant(fault, os.path.join(work_dir("planted", fault), "copy"))


def test_a_patch_that_no_longer_applies_is_refused(tmp_path):
    """linear_ramps.patch with its context line changed, as after an edit
    of the function it patches."""
    text = open(os.path.join(planted.FAULTS, "linear_ramps.patch")).read()
    stale = text.replace("     install_spiceinit(run_dir)", "     install_spiceinit(run_dir)  # nokit", 1)
    assert stale != text
    (tmp_path / "stale.patch").write_text(stale)
    with pytest.raises(planted.PlantError, match="does not apply"):
        planted.plant("stale", str(tmp_path / "copy"), faults=str(tmp_path))


def test_a_patch_without_its_header_is_refused(tmp_path):
    text = open(os.path.join(planted.FAULTS, "linear_ramps.patch")).read()
    (tmp_path / "bare.patch").write_text(text.split("\n\n", 1)[1])
    with pytest.raises(planted.PlantError, match="deliberate test bug"):
        planted.plant("bare", str(tmp_path / "copy"), faults=str(tmp_path))


def test_the_product_holds_none_of_the_planted_switches():
    """What the faults once were in the product: a plain-ramp shape, a scale
    on the capacitance bench's drive, tables read at their corners only; and
    the flipped steps of the one-corner fault, which never were."""
    out = subprocess.run(["grep", "-rnE", r"linear_shape|cap_scale|r_scale|ends_only|FLIPPED",
                          os.path.join(ROOT, "link_muller")], capture_output=True, text=True)
    assert out.returncode == 1 and out.stdout == ""
