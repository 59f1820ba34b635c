"""The searches behind recovery, removal and pulse width (race._search), run
in ngspice on a metric with a known root: wherever the root lies in the full
range, near the guess or far from it, the bracket closes on it."""
import pytest

from conftest import work_dir
from link_muller.characterisation import bench as B, race as R

TOL = R.TOL
TOL_S = R.TOL * 1e-9      # the searches' tolerance, in seconds as ngspice holds $delta


def _find(root, guess, secant=True, flo=-1e-9, fhi=100e-9):
    """(a, b, bad) of a search for the root (s) of a metric that saturates
    away from it, as a race's does."""
    lines = ["* search", "V1 a 0 1", "R1 a 0 1k"] + B.CONTROL + ["op", f"set flo = {flo:g}", f"set fhi = {fhi:g}"]
    metric = f"tanh(($delta - {root:g}) / 3e-11)"
    R._search(lines, "delta", ["let dummy = 1"], metric, "s", secant=secant, tol=TOL, guess=guess)
    lines += ['echo "RES $sa $sb $bads"', ".endc"]
    bench = B.Bench(work_dir("search"), "typ", __file__, "none", [])
    (a, b, bad), = bench.run(f"search_{root:g}_{guess}_{secant}", lines)
    return float(a), float(b), float(bad)


@pytest.mark.parametrize("root", [0.2e-9, 0.5e-9, 3e-9, 90e-9])
@pytest.mark.parametrize("secant", [True, False])
def test_the_bracket_closes_on_the_root_near_or_far_from_its_guess(root, secant):
    a, b, bad = _find(root, "0.2e-9", secant)
    assert bad == 0 and a < root <= b and b - a <= TOL_S


def test_a_root_outside_the_full_range_is_reported_not_guessed():
    _, _, bad = _find(200e-9, "0.2e-9")
    assert bad == 1
