"""Each worst, least or greatest value the audit judges, reports or reads
from the Liberty, taken on unequal made-up inputs given in both orders, so
that a max and a min exchanged at any one of these sites fails a test
(link_muller/checks/audit_check.py, audit_sim.py).  Nothing here needs the
built library or a simulator: the Liberty is a few lines of text, the
simulations are dicts and waveforms written out by hand, and every value
is chosen exact in binary floating point so that each assert is an ==."""
import pytest

from link_muller.checks import audit_check as K
from link_muller.checks import audit_lib as AL
from link_muller.checks import audit_sim as S

# Cell X: Y from A, two timing groups for A's fall told apart by B, and one
# internal_power group; each table's corners distinct, so a lookup names the
# group and the point it was read at.
LIB = """
library (made_up) {
  cell (X) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      rise_capacitance_range (0.001, 0.003);
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        when : "B";
        cell_fall (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.30, 0.31", "0.32, 0.33"); }
        fall_transition (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.40, 0.41", "0.42, 0.43"); }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        cell_fall (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.50, 0.51", "0.52, 0.53"); }
        fall_transition (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.60, 0.61", "0.62, 0.63"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (e) { index_1 ("0.1, 0.2"); index_2 ("0.001, 0.002"); values ("0.002, 0.0025", "0.003, 0.0035"); }
        fall_power (e) { index_1 ("0.1, 0.2"); index_2 ("0.001, 0.002"); values ("0.004, 0.0045", "0.005, 0.0055"); }
      }
    }
  }
}
"""

ORDERS = pytest.mark.parametrize("backwards", (False, True), ids=("as_given", "reversed"))


def _cell():
    return AL.library(LIB)[1]["X"]


def _ordered(xs, backwards):
    return list(reversed(xs)) if backwards else list(xs)


def _arc(state, ein, eout, in_slew, load, **figures):
    """A simulated arc of A at point (0, 0) that moved Y as it should."""
    y0 = 1 if eout == "fall" else 0
    return dict(pin="A", ein=ein, eout=eout, i=0, j=0, state=state, out_edge=eout, y_before=y0, y_after=1 - y0,
                in_slew=in_slew, load=load, **figures)


# --- audit_check._arc_rows ---------------------------------------------------------

@ORDERS
def test_the_slowest_state_picks_the_timing_group_and_each_entry_its_largest_value(backwards):
    """Of the states of one arc at one point, the one with the largest delay
    picks the timing group (B=1: `when : "B"`), and each entry is judged on
    the state with its largest value: cell_fall on B=1's delay (0.08, read
    at its slew 0.2), fall_transition on B=0's transition (0.04, read at its
    slew 0.1), whichever order the states come in."""
    m = {"cell": "X", "corner": "typ", "slews": [0.1], "loads": [0.01],
         "arcs": _ordered([_arc("A1B1_Y1", "fall", "fall", 0.2, 0.01, delay=0.08, transition=0.03),
                           _arc("A1B0_Y1", "fall", "fall", 0.1, 0.01, delay=0.05, transition=0.04)], backwards)}
    rows = K._arc_rows(m, _cell().one("pin", "Y"), "Y")
    where = "A fall -> Y fall at (0.1, 0.01) worst of 2 states"
    assert [(r.entry, r.where, r.liberty, r.sim) for r in rows] == [
        ("cell_fall", f"{where} (A1B1_Y1)", 0.32, 0.08),
        ("fall_transition", f"{where} (A1B0_Y1)", 0.40, 0.04)]


# --- audit_check._energy_rows ------------------------------------------------------

@ORDERS
def test_the_state_with_the_largest_internal_energy_is_the_one_judged(backwards):
    """Per (pin, edges, point) the state with the larger internal energy is
    kept: 5 fJ of the fall's two states (read at its slew 0.2: 0.005 pJ) and
    2 fJ of the rise's (at 0.2: 0.003 pJ), the larger one listed first in
    one edge and last in the other, then both lists reversed.  With no
    leakage, 1 fJ of C V^2 and one pin, each edge's share is
    (2 + 5 - 1) / 2 = 3 fJ."""
    arcs = (_ordered([_arc("A1B1_Y1", "fall", "fall", 0.1, 0.001, energy=3.0, window=1.0),
                      _arc("A1B0_Y1", "fall", "fall", 0.2, 0.001, energy=5.0, window=1.0)], backwards) +
            _ordered([_arc("A0B1_Y0", "rise", "rise", 0.2, 0.001, energy=2.0, window=1.0),
                      _arc("A0B0_Y0", "rise", "rise", 0.1, 0.001, energy=1.0, window=1.0)], backwards))
    m = {"cell": "X", "corner": "typ", "vdd": 1.0, "slews": [0.1], "loads": [0.001], "arcs": arcs}
    rows = K._energy_rows(m, _cell().one("pin", "Y"), "Y", {})
    assert [(r.entry, r.liberty, r.sim) for r in rows] == [("fall_power", 5.0, 3.0), ("rise_power", 3.0, 3.0)]


# --- audit_check._cap_rows ---------------------------------------------------------

@ORDERS
def test_a_capacitance_is_set_against_the_nearer_end_of_its_range(backwards):
    """A state's capacitance is reported against the end of the range
    (0.001, 0.003) nearer to it: 0.0012 against 0.001, 0.0028 against 0.003,
    in either order of the states."""
    caps = _ordered([{"pin": "A", "edge": "rise", "kind": "arc", "state": "A0B0_Y0", "cap": 0.0012},
                     {"pin": "A", "edge": "rise", "kind": "arc", "state": "A0B1_Y0", "cap": 0.0028}], backwards)
    rows = K._cap_rows({"cell": "X", "corner": "typ", "caps": caps}, _cell())
    assert {r.sim: r.liberty for r in rows if r.entry == "rise_capacitance_range"} == {0.0012: 0.001, 0.0028: 0.003}


# --- audit_check._switch and _judge ------------------------------------------------

def _arrangements(points):
    """The points as given, reversed and interleaved (the sort is the function's)."""
    return [list(points), list(reversed(points)), list(points[1::2]) + list(points[::2])]


SWITCHES = [
    # a copy failed past one that passed: the switch is after the LAST failing copy
    ([(1.0, False), (2.0, True), (3.0, False), (4.0, True)], ("between", 3.5)),
    # the largest x failed: nothing bracketed
    ([(1.0, False), (2.0, True), (3.0, False)], ("above", 3.0)),
    # every copy passed: the switch lies below the smallest x
    ([(2.0, True), (1.0, True), (3.0, True)], ("below", 1.0)),
    # every copy failed: above the largest x
    ([(2.0, False), (1.0, False), (3.0, False)], ("above", 3.0)),
]


@pytest.mark.parametrize("points, expected", SWITCHES, ids=("between", "last_failed", "all_pass", "all_fail"))
def test_the_switch_is_after_the_latest_failing_copy_in_any_order(points, expected):
    """Passing above the switch: between the largest failing x and the next
    x; below the smallest x where all passed; above the largest where all
    failed (or the largest failed); the same for every order of the points."""
    assert [K._switch(p) for p in _arrangements(points)] == [expected] * 3


def _judge_all_orders(cases, lv, b):
    """_judge over both orders of the cases and of the points in each."""
    return [K._judge([_ordered(pts, back_pts) for pts in _ordered(cases, back_cases)], lv, b)
            for back_cases in (False, True) for back_pts in (False, True)]


def test_judge_reports_the_largest_failing_x_past_the_band():
    """Table 10, band 1: copies failed at 12, 13 and 13.5 (past 11), and at 8;
    the estimate is the largest failing x of all cases, 13.5 (the second
    case's), in every order."""
    cases = [[(8.0, False), (12.0, False), (13.0, False), (14.0, True)], [(13.5, False), (15.0, True)]]
    assert _judge_all_orders(cases, 10.0, 1.0) == [(13.5, False, "fails at 13.5, past the band above the table")] * 4


def test_judge_reports_the_latest_case_of_the_smallest_passing_x_below_the_band():
    """Table 10, band 1: every case passed at 9 or less; a case proves the
    table pessimistic only from its smallest passing x (7 and 6), and the
    estimate is the largest of these over the cases, 7, in every order."""
    cases = [[(5.0, False), (7.0, True), (8.5, True)], [(4.0, False), (6.0, True), (9.0, True)]]
    assert _judge_all_orders(cases, 10.0, 1.0) == [(7.0, False, "passes at 7, past the band below the table")] * 4


def test_judge_estimates_the_latest_switch_of_all_cases():
    """Table 10, band 1, no evidence past the band: the first case switches
    at 10, the second at 9.5; the table must bound the latest, 10 (inside
    the band), in every order."""
    cases = [[(9.5, False), (10.5, True)], [(9.0, False), (10.0, True)]]
    assert _judge_all_orders(cases, 10.0, 1.0) == [(10.0, True, "")] * 4


# --- audit_check.summary -----------------------------------------------------------

@ORDERS
def test_summary_worst_error_is_the_largest_in_magnitude_with_its_sign(backwards):
    """The worst error of a family at a corner is the one of largest |error|,
    its sign kept: of +12.5 % and -25 % it is -25.0 (the median of |error|
    25.0); of -25 % and +50 % it is +50.0; a row without an error counts as
    a point and, failing, as a failure, not as an error."""
    rows = _ordered([K.Row("X", "typ", "cell_rise", "a", 1.125, 1.0, True),
                     K.Row("X", "typ", "cell_rise", "b", 0.75, 1.0, False),
                     K.Row("X", "typ", "cell_rise", "c", None, None, False),
                     K.Row("X", "fast", "cell_rise", "a", 0.75, 1.0, True),
                     K.Row("X", "fast", "cell_rise", "b", 1.5, 1.0, False)], backwards)
    assert [r.error for r in rows if r.where != "c"] == _ordered([12.5, -25.0, -25.0, 50.0], backwards)
    assert K.summary(rows) == {("cell_rise", "fast"): (2, 50.0, 50.0, 1), ("cell_rise", "typ"): (3, 25.0, -25.0, 2)}


# --- audit_sim.extreme and edges ---------------------------------------------------

@ORDERS
def test_extreme_is_the_greatest_or_least_sample_in_its_window(backwards):
    """Within [1, 3] the samples are 2, 5 and 3: hi gives 5, lo gives 2
    (the 9 and -7 outside the window do not count), whatever the order of
    the samples."""
    t = _ordered([0.0, 1.0, 2.0, 3.0, 4.0], backwards)
    v = _ordered([9.0, 2.0, 5.0, 3.0, -7.0], backwards)
    assert (S.extreme(t, v, 1.0, 3.0, hi=True), S.extreme(t, v, 1.0, 3.0, hi=False)) == (5.0, 2.0)


EDGE_T = [0.0, 1.0, 6.0, 8.0, 13.0, 14.0]


@pytest.mark.parametrize("v, expected", [([0.0, 0.0, 5.0, 5.0, 0.0, 0.0], (3.5, 3.0, "rise")),
                                         ([5.0, 5.0, 0.0, 0.0, 5.0, 5.0], (3.5, 3.0, "fall"))],
                         ids=("rise_then_fall", "fall_then_rise"))
def test_edges_reads_the_earliest_crossing(v, expected):
    """A 5 V pin ramps over 1..6 ns and back over 8..13 ns: its first edge
    is the one whose 50% crossing comes first (3.5 ns, not 10.5 ns), with its
    20-80% slew (2..5 ns: 3 ns), whichever way it goes first."""
    w = S.Waves(EDGE_T, {"A": v}, [], [])
    assert S.edges(w, 5.0, "A", 0.0) == expected
