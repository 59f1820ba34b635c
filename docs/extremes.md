# Worst, least and greatest values

Where the library takes one value from several and writes it to the
Liberty, states it in a report or judges it by a gate, a test calls the
code that picks it with two unequal made-up inputs, in both orders, and
fails if min and max change places (or, for a largest error, if its sign
is lost). A sampled re-simulation finds such a swap only at the points and
corners it happens to draw, which is why these tests exist beside it.
Picks that a report or a check makes outside a Liberty table go through
`link_muller/extremes.py` (`greatest`, `least`, `farthest`): picking from
nothing, or over a missing value, is an error there, never a zero.

Each site, and its test (`tests/test_extremes.py` unless named). At each
site below, max and min exchanged in a scratch copy of its module failed
its test in both orders of the inputs (run on 2026-12-18 while this list
was made; those mutants are not in the suite). The sites that call
`greatest` or `farthest` hold no min or max of their own: a call changed to
`least` there is a different fault, which these tests do not see.

| site | picks | goes to | test |
|---|---|---|---|
| `characterisation/run.py::_worst` | at each point, the larger delay, transition and energy of two states of a clear or preset arc | Liberty `cell_*`, `*_transition`, `*_power` | `test_a_clear_arc_keeps_the_larger_delay_transition_and_energy_at_each_point` |
| `views/liberty.py::min_pulse_widths` | at each control slew, the widest of the pin's pulse cases | Liberty `min_pulse_width` | `test_min_pulse_width_is_the_widest_of_the_pins_pulse_cases_at_each_slew` |
| `characterisation/run.py::Result.capacitance_range` | least and greatest over the arc's state and every passive state | Liberty `*_capacitance_range` | `test_a_capacitance_range_spans_the_arcs_state_and_every_passive_state` |
| `characterisation/race.py::_min`, `_max` | the worse of Y at the dead time and at the end (recovery), Y's excursion (removal), in ngspice | Liberty recovery, removal | `test_the_race_metrics_min_and_max_in_ngspice_pick_by_value` |
| `extremes.py::greatest`, `least` | a largest or smallest value with what it names | `report.py`: worst delay ratio against the kit-only twin, largest rise of that ratio from typ (at least 0), worst output resistance ratio, worst error between table points; `flows/block.py::report`: worst path through a C-element per corner; `checks/views.py::resimulate`: the slowest state's delay and transition (RESIM_DELAY); `flows/block.py::reset_pulse_checks`: a pin's least pulse-width slack (RESET_SLACK) | `test_greatest_and_least_pick_by_value_whatever_the_order`, `test_a_pick_from_nothing_or_over_a_missing_value_is_an_error` |
| `extremes.py::farthest` | the largest error in magnitude, its sign kept | `characterisation/calibrate.py`: bench calibration's worst delay and transition error (CAL_DELAY) and worst energy point (CAL_ENERGY) | `test_farthest_picks_the_largest_error_with_its_sign` |
| `checks/audit_sim.py::excursion` | how far Y strays from the rail it holds: VDD less its least sample, or its greatest | the audit's hold, passive and removal checks (AUDIT_GLITCH) | `test_a_held_high_y_strays_by_its_lowest_sample`, `test_a_held_low_y_strays_by_its_highest_sample` |
| `checks/audit_sim.py::extreme`, `edges` | a window's greatest or least sample; the earliest 50% crossing | the audit's waveform readings | `test_audit_extremes.py::test_extreme_is_the_greatest_or_least_sample_in_its_window`, `test_audit_extremes.py::test_edges_reads_the_earliest_crossing` |
| `checks/audit_check.py::_arc_rows` | the slowest state picks the timing group; each entry the state with its largest value | audit delay and transition rows | `test_audit_extremes.py::test_the_slowest_state_picks_the_timing_group_and_each_entry_its_largest_value` |
| `checks/audit_check.py::_energy_rows` | the state with the largest internal energy | audit energy rows | `test_audit_extremes.py::test_the_state_with_the_largest_internal_energy_is_the_one_judged` |
| `checks/audit_check.py::_cap_rows` | the end of a range nearer the simulated value | audit `*_capacitance_range` rows | `test_audit_extremes.py::test_a_capacitance_is_set_against_the_nearer_end_of_its_range` |
| `checks/audit_check.py::_switch`, `_judge` | the latest failing copy; the largest failing x; the latest case's smallest passing x; the latest switch of all cases | audit recovery, removal and pulse-width rows | `test_audit_extremes.py::test_the_switch_is_after_the_latest_failing_copy_in_any_order`, `test_audit_extremes.py::test_judge_reports_the_largest_failing_x_past_the_band`, `test_audit_extremes.py::test_judge_reports_the_latest_case_of_the_smallest_passing_x_below_the_band`, `test_audit_extremes.py::test_judge_estimates_the_latest_switch_of_all_cases` |
| `checks/audit_check.py::summary` | the largest error in magnitude, its sign kept | `reports/audit.md` worst error column | `test_audit_extremes.py::test_summary_worst_error_is_the_largest_in_magnitude_with_its_sign` |
| `flows/sta_checks.py::_keep` | of a pin's check that OpenSTA reports twice, the least slack | the block's reset checks (RESET_SLACK), the README's reset recipes | `test_sta_checks.py::test_of_two_reports_of_one_check_the_least_slack_is_kept` (the greater slack first, then last) |
| `checks/xor.py::compare` | the kit cell of least XOR | KIT_XOR | `test_the_closest_kit_cell_is_the_one_of_least_xor`; the least over shifts by `test_xor.py::test_of_two_copies_the_unedited_one_is_the_least` (the edited copy right, then left) and `test_xor.py::test_the_walk_finds_the_least_xor_over_every_shift_of_one_database_unit` (KLayout's XOR at every shift) |

Not covered by such a test, with the reason:

- The extremes that ngspice measures (`meas ... max v(y)`, `min v(y)` in
  `race.py` and `bench.py::passive_energies`) and the ends of the race
  searches' brackets (`$rb`, `$ma`, `$wb`): they live in the generated decks,
  and only the re-simulations (`test_views.py`, the audit) see them.
- `views/liberty.py` writes `min_capacitance` as the first load of the kit's
  axis, which is the least because that axis ascends; `tests/test_spec.py`
  holds it to the spec.
