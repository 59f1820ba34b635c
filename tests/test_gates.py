"""Every gate (a limit a check judges by, link_muller/checks/gates.py) with a
case just inside it, which passes, and one just past it, which fails, on
each side that can fail and for each kind it judges; the limits as this
spec states them; and where a damaged view or run shows the same edge
through the real pipeline, the test that does."""
import ast
import os

import pytest

from conftest import ROOT
from link_muller import unmet
from link_muller.checks import gates
from link_muller.checks.gates import GATES

# The spec of every gate: (rule, limit, floor).  A gate whose limit moves
# (a tolerance raised) fails here until this table says so too.
SPEC = {
    "DRC": ("none", 0, 0), "LVS": ("none", 0, 0), "ROW_HEIGHT": ("equal", 0, 0), "SITE_WIDTH": ("none", 0, 0),
    "C2_1_SITES": ("at_most", 8, 0), "LEF_PORT": ("none", 0, 0), "ANTENNA": ("equal", 0, 0),
    "MAGIC_PORTS": ("none", 0, 0), "LABELS": ("none", 0, 0), "PIN_ACCESS": ("none", 0, 0),
    "FIGHTS": ("none", 0, 0), "KIT_XOR": ("above", 1.0, 0),
    "SEQ_CHANGES": ("at_least", 200, 0), "Y_HIGH": ("above", 0.8, 0), "Y_LOW": ("below", 0.2, 0),
    "MODEL_MISMATCH": ("none", 0, 0),
    "RESIM_DELAY": ("pct", 10, 0), "RACE_MARGIN": ("at_most", 0.005, 0), "MPW_MARGIN": ("at_most", 2, 0),
    "OFF_GRID": ("band", 0.10, 0.005), "CAL_DELAY": ("pct", 10, 0), "CAL_CAPACITANCE": ("pct", 10, 0),
    "CAL_ENERGY": ("pct", 15, 0), "CAL_LEAKAGE": ("pct", 15, 0), "CAP_RANGE": ("none", 0, 0),
    "MAX_CAP": ("equal", 0, 0), "DRIVE_RATIO": ("below", 1.0, 0),
    "AUDIT_DELAY": ("band", 0.10, 0.003), "AUDIT_TRANSITION": ("band", 0.10, 0.003),
    "AUDIT_ENERGY": ("band", 0.15, 0), "AUDIT_CAPACITANCE": ("band", 0.10, 0),
    "AUDIT_LEAKAGE": ("band", 0.20, 0), "AUDIT_CONSTRAINT": ("band", 0.10, 0.005),
    "AUDIT_PUSHOUT": ("at_most", 1.10, 0), "AUDIT_GLITCH": ("below", 0.10, 0),
    "ROUTE": ("none", 0, 0), "BLOCK_DRC": ("none", 0, 0), "BLOCK_LVS": ("none", 0, 0),
    "UNCUT_LOOPS": ("none", 0, 0), "ADDER_LOOPS": ("none", 0, 0), "KIT_LOOP_CUTS": ("at_least", 32, 0),
    "RESET_SLACK": ("above", 0.0, 0), "UNREPORTED_RESETS": ("none", 0, 0), "GLS_MARGIN": ("above", 0.0, 0),
    "ACTIVITY": ("band", 0.01, 0),
    "IDLE_POWER": ("below", 1e-9, 0), "SPEC_DIFFS": ("none", 0, 0), "RC_ORDER": ("below", 1.0, 0),
}

# Where a damaged view or a real run is put just past (and just inside) the
# same gate: the tests that do it.
PIPELINE = {
    "DRC": ["test_damage.py::test_a_spacing_one_grid_step_under_its_rule_fails_drc_and_at_the_rule_passes",
            "test_damage.py::test_activ_one_grid_step_too_close_to_the_edge_fails_only_in_the_array"],
    "LVS": ["test_damage.py::test_only_contact_of_a_node_removed_fails_lvs",
            "test_damage.py::test_set_or_reset_transistor_removed_fails_lvs",
            "test_damage.py::test_asymmetric_inputs_swapped_fail_lvs",
            "test_lvs.py::test_two_ports_exchanged_on_the_subckt_line_fail_lvs",
            "test_lvs.py::test_a_device_size_just_past_the_comparers_tolerance_fails_lvs"],
    "ROW_HEIGHT": ["test_build.py::test_a_cell_one_database_unit_off_the_row_height_is_caught"],
    "SITE_WIDTH": ["test_build.py::test_a_cell_one_grid_step_past_its_sites_is_caught"],
    "LEF_PORT": ["test_views.py::test_lef_pin_one_grid_step_off_its_shape_is_caught"],
    "ANTENNA": ["test_pins.py::test_an_antenna_diff_area_one_unit_off_or_missing_is_caught"],
    "MAGIC_PORTS": ["test_pins.py::test_pins_drawn_as_polygons_lose_ports_in_magic"],
    "LABELS": ["test_pins.py::test_label_moved_onto_a_contact_is_caught"],
    "PIN_ACCESS": ["test_block.py::test_a_cell_drawn_without_via_pads_is_caught"],
    "FIGHTS": ["test_fights.py::test_reset_that_leaves_the_feedback_branch_on_is_caught"],
    "KIT_XOR": ["test_xor.py::test_a_kit_cell_with_an_edit_up_to_the_limit_is_caught"],
    "MODEL_MISMATCH": ["test_views.py::test_model_without_its_hold_state_is_caught",
                       "test_views.py::test_one_corner_alone_one_step_off_its_model_fails_the_check"],
    "Y_HIGH": ["test_views.py::test_a_settled_y_just_inside_and_just_outside_its_logic_thresholds"],
    "Y_LOW": ["test_views.py::test_a_settled_y_just_inside_and_just_outside_its_logic_thresholds"],
    "RESIM_DELAY": ["test_views.py::test_a_liberty_delay_just_past_its_band_is_caught"],
    "RACE_MARGIN": ["test_views.py::test_recovery_and_removal_just_past_their_margin_are_caught"],
    "MPW_MARGIN": ["test_views.py::test_min_pulse_width_just_past_its_margin_is_caught"],
    "OFF_GRID": ["test_views.py::test_constraint_tables_reduced_to_their_corners_miss_between_them"],
    "CAL_DELAY": ["test_views.py::test_a_bench_with_linear_ramps_misses_the_kit"],
    "CAL_CAPACITANCE": ["test_views.py::test_capacitance_as_a_slow_driver_sees_it_misses_the_kit"],
    "CAL_ENERGY": ["test_views.py::test_energy_check_fails_on_magics_extraction"],
    "CAP_RANGE": ["test_views.py::test_a_capacitance_one_step_outside_its_range_is_caught"],
    "MAX_CAP": ["test_views.py::test_a_max_capacitance_one_step_off_its_drive_is_caught"],
    "DRIVE_RATIO": ["test_views.py::test_a_drive_2_exactly_as_fast_as_its_drive_1_is_caught"],
    "SPEC_DIFFS": ["test_spec.py::test_an_sdc_with_one_value_changed_is_caught",
                   "test_spec.py::test_a_config_mk_with_one_value_changed_is_caught",
                   "test_spec.py::test_an_sta_script_with_one_value_changed_is_caught",
                   "test_spec.py::test_a_liberty_with_one_limit_changed_is_caught"],
    "RC_ORDER": ["test_block.py::test_each_corner_reads_the_spef_of_the_rc_corner_the_spec_pairs_with_it"],
    "ROUTE": ["test_block.py::test_one_detailed_route_violation_is_caught"],
    "BLOCK_DRC": ["test_block.py::test_one_routed_drc_violation_is_caught_and_a_pair_at_the_rule_is_not"],
    "BLOCK_LVS": ["test_block.py::test_a_pin_label_moved_in_one_cell_fails_the_block_lvs"],
    "UNCUT_LOOPS": ["test_block.py::test_one_loop_that_passes_no_latch_enable_is_caught",
                    "test_sta_loops.py::test_the_case_of_one_loop_fails_the_blocks_and_the_adders_loop_gates"],
    "ADDER_LOOPS": ["test_sta_loops.py::test_the_case_of_one_loop_fails_the_blocks_and_the_adders_loop_gates"],
    "RESET_SLACK": ["test_block.py::test_a_reset_released_just_past_its_slack_is_caught",
                    "test_block.py::test_opensta_checks_the_reset_pulse_width_of_every_reset_in_the_block"],
    "UNREPORTED_RESETS": ["test_sta_checks.py::test_one_pin_without_one_check_is_named_alone",
                          "test_sta_checks.py::test_one_pin_without_its_pulse_width_is_named_alone",
                          "test_sta_checks.py::test_a_reset_recipe_that_reports_one_pin_fewer_is_caught",
                          "test_block.py::test_the_case_of_a_reset_recipe_that_reported_one_pin_of_the_block"],
    "AUDIT_DELAY": ["test_audit.py::test_a_table_off_by_a_factor_of_2_is_caught",
                    "test_audit.py::test_rise_and_fall_exchanged_are_caught_in_every_cell"],
}


def _cases(g, rule, limit, floor):
    """{(side, kind): ((value, ref), (value, ref))}: just inside, just past,
    from the spec's limit and the gate's step."""
    s = g.step
    out = {}
    for kind in g.kinds:
        for side in g.sides:
            up = side == "high"
            if rule == "none":
                pair = ((0, None), (s, None)) if s < 1 else ((0, None), (1, None))
            elif rule == "at_most":
                pair = ((limit, None), (limit + s, None))
            elif rule == "at_least":
                pair = ((limit, None), (limit - s, None))
            elif rule == "below":
                pair = ((limit - s, None), (limit, None))
            elif rule == "above":
                pair = ((limit + s, None), (limit, None))
            elif rule == "pct":
                sign = 1 if up else -1
                pair = ((sign * (limit - s), None), (sign * (limit + s), None))
            elif rule == "band":
                sign = 1 if up else -1
                pair = ((1 + sign * (limit - s), 1.0), (1 + sign * (limit + s), 1.0))
            elif rule == "equal":
                ref = 0.3 + 7 * s          # any value on the step's grid
                pair = ((ref, ref), (ref + (s if up else -s), ref))
            out[(side, kind)] = pair
            if rule == "band" and floor:
                # where the relative band is below the floor, the floor rules
                ref = floor / limit / 10
                sign = 1 if up else -1
                out[(side, kind + " at the floor")] = ((ref + sign * floor * (1 - s), ref),
                                                       (ref + sign * floor * (1 + s), ref))
    return out


CASES = [(k, side, kind) for k, g in sorted(GATES.items()) for (side, kind) in
         _cases(g, *SPEC.get(k, (g.rule, g.limit, g.floor)))]


@pytest.mark.parametrize("key, side, kind", CASES, ids=[f"{k}-{s}-{d}" if d else f"{k}-{s}" for k, s, d in CASES])
def test_just_inside_passes_and_just_past_fails(key, side, kind):
    g = GATES[key]
    (inside, ref_in), (past, ref_past) = _cases(g, *SPEC[key])[(side, kind)]
    assert g.ok(inside, ref_in), f"{key} {side} {kind}: {inside} should pass"
    assert not g.ok(past, ref_past), f"{key} {side} {kind}: {past} should fail"


def test_every_gate_is_in_the_spec_with_its_limit():
    assert set(SPEC) == set(GATES)
    for k, g in GATES.items():
        assert (g.rule, g.limit, g.floor) == SPEC[k], k


def uncovered(g, spec):
    """[reason] a gate lacks its just-inside and just-past cases."""
    if g.key not in spec:
        return [f"{g.key}: not in the spec"]
    if not g.sides or not g.kinds:
        return [f"{g.key}: no side or kind to judge"]
    got = _cases(g, *spec[g.key])
    return [f"{g.key}: no case {side} {kind}" for side in g.sides for kind in g.kinds if (side, kind) not in got]


def test_every_gate_has_a_just_past_case_on_each_side_and_kind():
    assert [r for g in GATES.values() for r in uncovered(g, SPEC)] == []


def test_a_gate_without_cases_is_caught():
    made_up = gates.Gate("NOKIT_BAND", "a made-up gate", "pct", 20, 0.5, "%", sides=(), kinds=("cell_rise",))
    assert uncovered(made_up, SPEC) == ["NOKIT_BAND: not in the spec"]
    assert uncovered(made_up, dict(SPEC, NOKIT_BAND=("pct", 20, 0))) == ["NOKIT_BAND: no side or kind to judge"]


def test_every_pipeline_case_exists():
    for key, ids in PIPELINE.items():
        assert key in GATES
        for tid in ids:
            assert unmet.has_test(f"tests/{tid}", ROOT), tid


def _sources():
    for top in ("link_muller", "tests"):
        for d, _, files in os.walk(os.path.join(ROOT, top)):
            for f in files:
                if f.endswith(".py") and f not in ("gates.py", "test_gates.py"):
                    yield os.path.join(d, f)


def test_every_gate_judges_a_check():
    """Each gate is used by a check (outside gates.py and this file): no
    gate is decoration."""
    text = "\n".join(open(p).read() for p in _sources())
    uses = {"RACE_MARGIN": "race_margin("}
    unused = [k for k in GATES if uses.get(k, k) not in text and not (k.startswith("AUDIT_") and "AUDIT[" in text)]
    assert unused == []


def test_the_race_margin_is_above_the_search_resolution_at_every_table_point():
    from link_muller.characterisation import race as R
    cs, ds = R.constraint_indices()
    assert min(gates.race_margin(c, d) for c in cs for d in ds) > R.TOL


# Comparisons with a number in the tests that are not limits: a figure was
# read at all, or a set is not trivially small.  Any other is a gate and
# must go through gates.py.
NOT_GATES = {
    "test_adder.py": ["f[v]['energy_pj'] > 0", "f[v]['area'] > 0"],
    "test_audit.py": ["len(rows) >= 4", "len({a['state'] for a in clear}) > 1"],
    "test_pins.py": ["compared >= 70"],
    "test_power.py": ["acts['u3/Y'] > 0", "power[i]['switching'] > 0"],
    "test_swap.py": ["len(e) > 1"],
    "test_views.py": ["r < 0.01 * m"],
}


def _number_in(e):
    """A literal number in an operand's arithmetic (not an index or an argument)."""
    if isinstance(e, ast.Constant):
        return isinstance(e.value, (int, float)) and not isinstance(e.value, bool)
    if isinstance(e, ast.UnaryOp):
        return _number_in(e.operand)
    if isinstance(e, ast.BinOp):
        return _number_in(e.left) or _number_in(e.right)
    return False


def numeric_comparisons(path):
    """Every ordering comparison with a number, and every approx(), in the
    asserts of a test file."""
    found = []
    for n in ast.walk(ast.parse(open(path).read())):
        if not isinstance(n, ast.Assert):
            continue
        for c in ast.walk(n.test):
            if isinstance(c, ast.Compare) and any(isinstance(o, (ast.Lt, ast.LtE, ast.Gt, ast.GtE)) for o in c.ops):
                if any(_number_in(e) for e in [c.left] + c.comparators):
                    found.append(ast.unparse(c))
            elif isinstance(c, ast.Call) and ast.unparse(c.func).endswith("approx"):
                found.append(ast.unparse(c))
    return found


def test_no_test_judges_by_a_number_of_its_own():
    stray = []
    for f in sorted(os.listdir(os.path.join(ROOT, "tests"))):
        if f.startswith("test_") and f.endswith(".py") and f != "test_gates.py":
            stray += [f"{f}: {c}" for c in numeric_comparisons(os.path.join(ROOT, "tests", f))
                      if c not in NOT_GATES.get(f, []) and "approx(extra" not in c]
    assert stray == []


def test_a_limit_of_its_own_in_a_test_is_found(tmp_path):
    p = tmp_path / "test_x.py"
    p.write_text("def test_x(err):\n    assert abs(err) <= 10\n")
    assert numeric_comparisons(str(p)) == ["abs(err) <= 10"]


def test_docs_list_every_gate():
    text = open(os.path.join(ROOT, "docs", "gates.md")).read()
    assert [k for k in GATES if f"| `{k}` |" not in text] == []
