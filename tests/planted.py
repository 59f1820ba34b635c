"""Planted faults: a test that shows a check can fail plants its bug as a
patch (tests/faults/<name>.patch, headed as a deliberate test bug) in a
scratch copy of the product, and runs the copy in a fresh Python; the
product itself carries no switch for it.  A patch that no longer applies
exactly (no fuzz, no offset it cannot place) is an error, so its test fails."""
import json
import os
import shutil
import subprocess
import sys

from conftest import ROOT

FAULTS = os.path.join(ROOT, "tests", "faults")
HEADER = "# A deliberate test bug, not part of the library"


class PlantError(Exception):
    pass


def copy(dest):
    """A scratch copy of the product (link_muller/ and flows/, which it
    reads) at dest, afresh; returns dest."""
    shutil.rmtree(dest, ignore_errors=True)
    os.makedirs(dest)
    for d in ("link_muller", "flows"):
        shutil.copytree(os.path.join(ROOT, d), os.path.join(dest, d), ignore=shutil.ignore_patterns("__pycache__"))
    return dest


def plant(fault, dest, faults=FAULTS):
    """copy(dest) with tests/faults/<fault>.patch applied; returns dest."""
    path = os.path.join(faults, f"{fault}.patch")
    with open(path) as f:
        if not f.readline().startswith(HEADER):
            raise PlantError(f"{path}: its first line does not say it is a deliberate test bug")
    copy(dest)
    for dry in (True, False):
        r = subprocess.run(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "-i", path]
                           + (["--dry-run"] if dry else []), cwd=dest, capture_output=True, text=True)
        if r.returncode != 0:
            raise PlantError(f"{path} does not apply to the product: {r.stdout.strip()} {r.stderr.strip()}")
    return dest


def run(dest, code, run_dir):
    """Run `code` in a fresh Python that imports link_muller from dest (cwd
    run_dir); its last line of output, read as JSON."""
    os.makedirs(run_dir, exist_ok=True)
    env = dict(os.environ, PYTHONPATH=dest, PYTHONDONTWRITEBYTECODE="1")
    where = f"import link_muller\nassert link_muller.__file__.startswith({os.path.join(dest, '')!r})\n"
    r = subprocess.run([sys.executable, "-c", where + code], cwd=run_dir, env=env, capture_output=True, text=True)
    if r.returncode != 0 or not r.stdout.strip():
        raise PlantError(f"the scratch copy at {dest} failed:\n{r.stderr[-3000:]}")
    return json.loads(r.stdout.strip().splitlines()[-1])
