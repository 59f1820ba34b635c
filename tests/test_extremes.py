"""Every worst, least or greatest value that the Liberty, a report or a check
takes from several, on two unequal inputs given in both orders: each test
fails if min and max change places at its site (or a sign is lost where the
largest error is meant).  The audit's own picks are in
test_audit_extremes.py; docs/extremes.md lists every site and its test."""
import os
import re
from types import SimpleNamespace

import klayout.db as db
import pytest

from conftest import ROOT
from link_muller import unmet
from link_muller.characterisation import race as R
from link_muller.characterisation.run import Result, _worst
from link_muller.checks import audit_sim as S
from link_muller.checks import xor
from link_muller.errors import LinkMullerError
from link_muller.extremes import farthest, greatest, least
from link_muller.pcells import layer_index
from link_muller.views.liberty import min_pulse_widths


def both(a, b):
    """The two orders of a pair."""
    return [(a, b), (b, a)]


@pytest.mark.parametrize("a, b", both((0.3, "lm_c2_1"), (1.2, "lm_c3_1")))
def test_greatest_and_least_pick_by_value_whatever_the_order(a, b):
    assert greatest([a, b]) == (1.2, "lm_c3_1") and least([a, b]) == (0.3, "lm_c2_1")
    assert greatest([a[0], b[0]]) == 1.2 and least([a[0], b[0]]) == 0.3


@pytest.mark.parametrize("a, b", both((12.0, "at (0.1, 0.2)"), (-30.0, "at (0.3, 0.4)")))
def test_farthest_picks_the_largest_error_with_its_sign(a, b):
    assert farthest([a, b]) == (-30.0, "at (0.3, 0.4)")
    rows = [(a[1], a[0]), (b[1], b[0])]
    assert farthest(rows, key=lambda r: r[1]) == ("at (0.3, 0.4)", -30.0)


@pytest.mark.parametrize("pick", [greatest, least, farthest])
@pytest.mark.parametrize("items", [[], [(None, "lm_c2_1"), (0.5, "lm_c3_1")], [float("nan"), 0.5]],
                         ids=["nothing", "a missing value", "not a number"])
def test_a_pick_from_nothing_or_over_a_missing_value_is_an_error(pick, items):
    with pytest.raises(LinkMullerError):
        pick(items)


@pytest.mark.parametrize("a, b", both({(0, 0): (0.10, 0.05, 2.0), (0, 1): (0.30, 0.02, 1.0)},
                                      {(0, 0): (0.20, 0.01, 3.0), (0, 1): (0.25, 0.04, 0.5)}))
def test_a_clear_arc_keeps_the_larger_delay_transition_and_energy_at_each_point(a, b):
    """run._worst: each figure of each point on its own, from whichever state
    has it larger (written as cell_*, *_transition and, from the energy,
    *_power of a clear or preset arc)."""
    assert _worst(a, b) == {(0, 0): (0.20, 0.05, 3.0), (0, 1): (0.30, 0.04, 1.0)}


def _pulses(*widths):
    return {f"k{n}": (SimpleNamespace(control="RESET_B"), dict(enumerate(w))) for n, w in enumerate(widths)}


@pytest.mark.parametrize("first, second", both([0.10, 0.30], [0.20, 0.05]))
def test_min_pulse_width_is_the_widest_of_the_pins_pulse_cases_at_each_slew(first, second):
    """liberty.min_pulse_widths: at each control slew the widest case (a
    narrower one would let a pulse through that fails in the other state);
    another pin's cases take no part."""
    result = SimpleNamespace(pulses=dict(_pulses(first, second),
                                         other=(SimpleNamespace(control="SET_B"), {0: 9.0, 1: 9.0})),
                             race_slews=[0.1, 0.2])
    assert min_pulse_widths("RESET_B", result) == [0.20, 0.30]


def _result(caps, passive):
    return Result("lm_c2_1", "typ", {}, {}, [0.1], [0.01], caps={("A", "rise"): caps},
                  passive_caps={("A", "rise", "Y0"): passive})


@pytest.mark.parametrize("caps, passive", both([0.0021, 0.0030], [0.0012, 0.0041]))
def test_a_capacitance_range_spans_the_arcs_state_and_every_passive_state(caps, passive):
    """Result.capacitance_range: (least, greatest) over both lists, whichever
    holds the smaller or the larger (written as *_capacitance_range)."""
    assert _result(caps, passive).capacitance_range("A", "rise") == (0.0012, 0.0041)


@pytest.mark.parametrize("a, b", both("0.5", "1.25"))
def test_the_race_metrics_min_and_max_in_ngspice_pick_by_value(a, b):
    """race._min and _max are ngspice expressions (the recovery metric takes
    the worse of Y at the dead time and at the end): evaluated here as the
    same arithmetic (binary fractions: exact)."""
    assert eval(R._min(a, b)) == 0.5 and eval(R._max(a, b)) == 1.25


@pytest.mark.parametrize("ys", [[1.2, 1.1, 0.9, 1.15], [1.15, 0.9, 1.1, 1.2]], ids=["dip late", "dip early"])
def test_a_held_high_y_strays_by_its_lowest_sample(ys):
    """audit_sim.excursion, as the audit's hold, passive and removal checks
    judge Y (AUDIT_GLITCH): held high, VDD less its least sample; a sample
    outside the window takes no part."""
    t = [0.0, 1.0, 2.0, 3.0, 9.0]
    assert S.excursion(t, ys + [0.0], 0.0, 3.0, True, 1.2) == 1.2 - 0.9


@pytest.mark.parametrize("ys", [[0.0, 0.1, 0.3, 0.05], [0.05, 0.3, 0.1, 0.0]], ids=["bump late", "bump early"])
def test_a_held_low_y_strays_by_its_highest_sample(ys):
    t = [0.0, 1.0, 2.0, 3.0, 9.0]
    assert S.excursion(t, ys + [1.2], 0.0, 3.0, False, 1.2) == 0.3


def test_an_excursion_over_no_sample_is_an_error():
    with pytest.raises(LinkMullerError):
        S.excursion([0.0, 1.0], [0.0, 0.0], 2.0, 3.0, False, 1.2)


def _made_up_kit(order):
    """A layout of made-up kit cells, created in `order`: each one device (an
    Activ box crossed by a gate) and a Metal1 strip in a 1.92 x 3.78 um
    boundary, 'near' with 0.5 um2 more Metal1, 'far' with 0.8 um2 more."""
    ly = db.Layout()
    ly.dbu = 0.001
    cells = {}
    for name in ["lm_ours"] + [f"sg13g2_{n}" for n in order]:
        c = ly.create_cell(name)
        c.shapes(layer_index(ly, "prBoundary.boundary")).insert(db.DBox(0, 0, 1.92, 3.78))
        c.shapes(layer_index(ly, "Activ")).insert(db.DBox(0.3, 0.6, 1.6, 1.3))
        c.shapes(layer_index(ly, "GatPoly")).insert(db.DBox(0.8, 0.4, 0.95, 1.5))
        c.shapes(layer_index(ly, "Metal1")).insert(db.DBox(0.0, 3.5, 1.92, 3.78))
        extra = {"sg13g2_near": 0.5, "sg13g2_far": 0.8}.get(name)
        if extra:
            c.shapes(layer_index(ly, "Metal1")).insert(db.DBox(0.2, 2.0, 0.2 + extra, 3.0))
        cells[name] = c
    return ly, cells["lm_ours"]


@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")], ids=["near first", "far first"])
def test_the_closest_kit_cell_is_the_one_of_least_xor(order):
    """xor.compare: the closest kit cell (judged by KIT_XOR, reported by the
    XOR test) is the one of least XOR, whichever the kit holds first."""
    ly, ours = _made_up_kit(order)
    equal, closest = xor.compare(ly, ours, ly)
    assert closest[:2] == ("sg13g2_near", "R0")


def test_every_test_docs_extremes_names_exists():
    text = open(os.path.join(ROOT, "docs", "extremes.md")).read()
    named = []
    for token in re.findall(r"`([^`]+)`", text):
        m = re.fullmatch(r"(test_\w+\.py)::(test_\w+)", token)
        if m or re.fullmatch(r"test_\w+", token):
            named.append(f"tests/{m.group(1)}::{m.group(2)}" if m else f"tests/test_extremes.py::{token}")
    assert named and [t for t in named if not unmet.has_test(t, ROOT)] == []
