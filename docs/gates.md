# Gates: every limit a check judges by

A check proves its limit only if a case just past the limit fails and one
just inside passes, on each side that can fail and for each kind the check
judges. `link_muller/checks/gates.py` names every such limit once, as a
gate with one rule (`Gate.ok`) that the checks call and nothing else
re-implements; `tests/test_gates.py` holds the cases.

## Rules

| rule | passes when |
|---|---|
| `none` | a count of faults is 0 (violations, differences, unreachable pins, mismatching steps) |
| `at_most`, `at_least` | value <= limit, value >= limit |
| `below`, `above` | value < limit, value > limit |
| `pct` | \|error in %\| <= limit |
| `band` | \|value - reference\| <= max(limit x \|reference\|, floor) |
| `equal` | value and reference print the same at the gate's step (as the view prints them) |

"Just past" is the quantity's smallest step (`step`): one 5 nm grid step
for a shape or spacing, one database unit for the row height, one printed
digit for a Liberty or LEF number, half a percentage point past a relative
band, one violation for a gate of none, one for a count, 1 ps for a slack,
and for recovery, removal and pulse width the bracket to which the
silicon's boundary was scanned (under 1% of the check's 4-5 ps margin).

## What the tests prove

- `test_gates.py::test_just_inside_passes_and_just_past_fails`: for every
  gate, side and kind, a value just inside passes and one just past fails.
  The values come from the spec table in that file (`SPEC`: each gate's rule,
  limit and floor, stated there a second time), so a tolerance raised in
  `gates.py` fails until the spec says so too.
- `test_every_gate_has_a_just_past_case_on_each_side_and_kind`: the list of
  gates is complete: a gate not in the spec, or without a side or kind, is
  caught (`test_a_gate_without_cases_is_caught`).
- `test_every_gate_judges_a_check`: every gate is used by a check outside
  `gates.py`.
- `test_no_test_judges_by_a_number_of_its_own`: no assert in `tests/`
  compares with a number (`<`, `<=`, `>`, `>=`, `approx`) except the few that
  only ask whether a figure was read at all (listed in `NOT_GATES`); every
  other limit goes through a gate (a stray `abs(err) <= 10` is found).
- `test_every_pipeline_case_exists`: where a damaged view or a real run puts
  the same gate just past and just inside through the whole check (the last
  column below), that test exists.

The pipeline cases found one fault of their own: `drc.run_cells` counted
each DRC marker against the cell at the marker's coordinates, but the kit's
deck reports a marker in the coordinates of the cell where it lies, so a
damaged cell anywhere but first in the row had its errors counted against
the first. Markers are now carried to the top cell through the report's
cell references.

## LVS: what the comparer sees

The kit's deck compares a cell given to it as the top circuit by its nets
alone: it never sees the order of the ports on the `.SUBCKT` line, which is
what a positional instance binds to (`X1 y a p vdd vss lm_c2p_1` wires the
net meant for A to P if the CDL says `Y P A`). Run on one cell, it says
"Netlists match" for such a CDL. So `lvs.run_cells` (and `lvs.run_cell`,
one cell through it) never gives it a cell alone: each cell is an
instance of a top cell whose layout joins each pin label to a top net named
for it and whose schematic instantiates the cell by position in its pin
order (Y, the inputs as the Verilog module lists them, VDD, VSS). A cell
matches when its own circuit pair does and every top net on its pins pairs
with the schematic net of the same name through the same pin of the same
cell (`lvs._top_problems`); a top problem that names no cell fails every
cell, and a circuit pair the comparer skipped fails. VSS is one top net on
both sides, since the substrate joins every cell's VSS tie in the layout.
`tests/test_lvs.py` exchanges every two ports on the `.SUBCKT` line of every
cell (160 copies, supplies included), each beside its clean cell in one run:
all fail, the clean cells match.

Device sizes: the kit's deck gives MOS devices no tolerance of its own (only
its inductors and diodes get one), so KLayout's comparer applies its own, a
relative 1e-6 on W and L (`lvs.DEVICE_TOLERANCE`). `tests/test_lvs.py`
multiplies one device's W and another's L of every cell by 1 +- 0.98e-6
(match) and 1 +- 1.02e-6 (mismatch). Those devices have no twin in
parallel: the comparer first adds parallel devices into one (W summed, the
first one's L kept, if their L agree to 1e-3 nm), so a finger's W is
compared as part of the sum, and a finger's L that differs from its twin's
by under 1e-3 nm is not compared at all. Measured on 2026-12-17 with
KLayout 0.30.8 by `lvs.run_cells` on copies of `lm_c2_2` (its output
stage's second pmos: L + 0.0009 nm matched, + 0.0011 nm did not; its W
+ 0.002 nm matched, 1e-6 of the pair's 2080 nm being 0.0021 nm, and
+ 0.01 nm did not); that run is not in the suite.

## Tool output that cannot be read

A gate of `none` passes on a count of 0, so a reader that finds nothing in
a report it does not understand would pass it. Two did: the loop readers
took OpenSTA's singular header ("There is 1 combinational loop") for no
loop, and pin access ran `pin_access` under `catch` without looking at
what it caught. Now:

- OpenSTA's loop report (`flows/sta_loops.py`, read by the block's and the
  adder's STA) is printed between two markers, and every line between them
  must be its header (either number), a pin, a cut point or a separator;
  a missing or doubled marker, a line of any other kind, or a count under
  the header that differs from the loops listed is an error. OpenSTA
  prints nothing when there is no loop, so the markers are what tell an
  empty report from one that was not read. The adder's reader also asks
  for its disabled-edge and worst-path sections, each line of the first
  read as instance, from, to and reason. `tests/test_sta_loops.py` runs the
  issues' case `c-sta-one-loop` (one loop of three kit cells: read as that
  loop, and both `UNCUT_LOOPS` and `ADDER_LOOPS` fail on it) and garbles
  its report fifteen ways, each an error.
- OpenSTA's reports of the reset checks (`flows/sta_checks.py`, read by the
  block's reset checks and by the tests of the README's reset recipes) are
  read path by path: each path must name a check endpoint, arrive at a pin
  of that instance on the line above its first of two arrival lines, and
  end in a slack line; each pulse-width block a pin, a check and a slack.
  A block short of any of these is an error, so a report cut short or
  garbled never passes as a pin left out. What is judged is the pins named:
  `unreported` lists each reset and set pin without a recovery, a removal
  (or a pulse-width) check, and must be empty. `tests/test_sta_checks.py`
  garbles the two reports eight ways, each an error, and takes one pin's
  one check out of a real report at a time, which the verdict names alone.
- OpenSTA that exits with a code other than 0, or is not on `PATH`, is an
  error (`orfs.sta`), as OpenROAD already was.
- Pin access (`checks/access.py`) prints the code and message that
  `pin_access` returned. The only failure read as a result is DRT-0073 with
  the pins it names; a clean return counts only with OpenROAD's statistics
  after it, which must count every instance placed, every pin of them, and
  no pin without an access point. `tests/test_block.py` runs an OpenROAD
  whose `pin_access` raises (`tests/cases/openroad_pin_access_raises.sh`, a
  wrapper of the real tool first on `PATH`), an empty `PATH`, and eleven
  garbled copies of a clean log of `lm_c2_1`: each is an error.

## The gates

| gate | judges | rule | limit | just past | sides | kinds | just past through the real check |
|---|---|---|---|---|---|---|---|
| `DRC` | kit DRC violations of a cell, alone or abutted | none | 0 | 1 violations | high | M1.b, Gat.b, Act.b | `test_damage::test_a_spacing_one_grid_step_under_its_rule_fails_drc_and_at_the_rule_passes`; `test_damage::test_activ_one_grid_step_too_close_to_the_edge_fails_only_in_the_array` |
| `LVS` | kit LVS differences against the CDL written from the description | none | 0 | 1 differences | high | net, device, pin, port order, W/L | `test_damage::test_only_contact_of_a_node_removed_fails_lvs`; `test_damage::test_set_or_reset_transistor_removed_fails_lvs`; `test_damage::test_asymmetric_inputs_swapped_fail_lvs`; `test_lvs::test_two_ports_exchanged_on_the_subckt_line_fail_lvs`; `test_lvs::test_a_device_size_just_past_the_comparers_tolerance_fails_lvs` |
| `ROW_HEIGHT` | cell height against the kit's CoreSite row | equal | 0 | 0.001 um | high, low | - | `test_build::test_a_cell_one_database_unit_off_the_row_height_is_caught` |
| `SITE_WIDTH` | cell width beyond a whole number of CoreSites | none | 0 | 0.005 um | high | - | `test_build::test_a_cell_one_grid_step_past_its_sites_is_caught` |
| `C2_1_SITES` | width of lm_c2_1 | at_most | 8 | 1 sites | high | - | synthetic only |
| `LEF_PORT` | LEF port against the layout's Metal1 of its net (XOR) | none | 0 | 0.005 um | high, low | x, y | `test_views::test_lef_pin_one_grid_step_off_its_shape_is_caught` |
| `ANTENNA` | ANTENNADIFFAREA against the layout's drain diffusion | equal | 0 | 0.0001 um2 | high, low | - | `test_pins::test_an_antenna_diff_area_one_unit_off_or_missing_is_caught` |
| `MAGIC_PORTS` | pins that plain Magic extraction misses as ports | none | 0 | 1 pins | high | - | `test_pins::test_pins_drawn_as_polygons_lose_ports_in_magic` |
| `LABELS` | pin labels off plain Metal1 of their pin | none | 0 | 1 labels | high | - | `test_pins::test_label_moved_onto_a_contact_is_caught` |
| `PIN_ACCESS` | pins OpenROAD's pin access cannot reach | none | 0 | 1 pins | high | - | `test_block::test_a_cell_drawn_without_via_pads_is_caught` |
| `FIGHTS` | states where conducting channels join VDD to VSS | none | 0 | 1 states | high | - | `test_fights::test_reset_that_leaves_the_feedback_branch_on_is_caught` |
| `KIT_XOR` | XOR area against the closest kit cell, inside its footprint at every shift | above | 1 | 0.01 um2 | low | - | `test_xor::test_a_kit_cell_with_an_edit_up_to_the_limit_is_caught` |
| `SEQ_CHANGES` | input changes in a cell's extracted-vs-model sequence | at_least | 200 | 1 changes | low | - | synthetic only |
| `Y_HIGH` | settled Y read as 1 (share of VDD) | above | 0.8 | 0.001 VDD | low | - | `test_views::test_a_settled_y_just_inside_and_just_outside_its_logic_thresholds` |
| `Y_LOW` | settled Y read as 0 (share of VDD) | below | 0.2 | 0.001 VDD | high | - | `test_views::test_a_settled_y_just_inside_and_just_outside_its_logic_thresholds` |
| `MODEL_MISMATCH` | steps where extracted silicon and the Verilog model disagree | none | 0 | 1 steps | high | - | `test_views::test_model_without_its_hold_state_is_caught`, `test_views::test_one_corner_alone_one_step_off_its_model_fails_the_check` |
| `RESIM_DELAY` | a Liberty delay against the same arc simulated afresh | pct | 10 | 0.5 % | high, low | cell_rise, cell_fall | `test_views::test_a_liberty_delay_just_past_its_band_is_caught` |
| `RACE_MARGIN` | a recovery/removal value against the simulated boundary | at_most | 0.005 | 0.0001 ns + 0.01 x the slews | high, low | recovery, removal | `test_views::test_recovery_and_removal_just_past_their_margin_are_caught` |
| `MPW_MARGIN` | a min_pulse_width against the simulated shortest pulse | at_most | 2 | 0.0001 x the pulse search's tolerance | high, low | min_pulse_width | `test_views::test_min_pulse_width_just_past_its_margin_is_caught` |
| `OFF_GRID` | a constraint between table points against a fresh search | band | 0.1 or 0.005 absolute | 0.005 | high, low | recovery, removal | `test_views::test_constraint_tables_reduced_to_their_corners_miss_between_them` |
| `CAL_DELAY` | the characteriser's bench against the kit's Liberty on sg13g2_inv_1 | pct | 10 | 0.5 % | high, low | cell_rise, cell_fall, rise_transition, fall_transition | `test_views::test_a_bench_with_linear_ramps_misses_the_kit` |
| `CAL_CAPACITANCE` | bench input capacitance against the kit's | pct | 10 | 0.5 % | high, low | rise_capacitance, fall_capacitance | `test_views::test_capacitance_as_a_slow_driver_sees_it_misses_the_kit` |
| `CAL_ENERGY` | bench internal energy per cycle against the kit's | pct | 15 | 0.5 % | high, low | energy_mean_error, energy_worst | `test_views::test_energy_check_fails_on_magics_extraction` |
| `CAL_LEAKAGE` | bench leakage against the kit's | pct | 15 | 0.5 % | high, low | leakage | synthetic only |
| `CAP_RANGE` | an input capacitance outside its own *_capacitance_range | none | 0 | 0.0001 relative | high, low | rise, fall | `test_views::test_a_capacitance_one_step_outside_its_range_is_caught` |
| `MAX_CAP` | max_capacitance against the kit inverter of the same drive | equal | 0 | 1e-06 pF | high, low | - | `test_views::test_a_max_capacitance_one_step_off_its_drive_is_caught` |
| `DRIVE_RATIO` | a _2 cell's delay over its _1's at the _1's largest load | below | 1 | 0.0001 x | high | rise, fall | `test_views::test_a_drive_2_exactly_as_fast_as_its_drive_1_is_caught` |
| `AUDIT_DELAY` | audited delay | band | 0.1 or 0.003 absolute | 0.005 | high, low | cell_rise, cell_fall | `test_audit::test_a_table_off_by_a_factor_of_2_is_caught`; `test_audit::test_rise_and_fall_exchanged_are_caught_in_every_cell` |
| `AUDIT_TRANSITION` | audited transition | band | 0.1 or 0.003 absolute | 0.005 | high, low | rise_transition, fall_transition | synthetic only |
| `AUDIT_ENERGY` | audited energy | band | 0.15 | 0.005 | high, low | rise_power, fall_power, internal_power | synthetic only |
| `AUDIT_CAPACITANCE` | audited capacitance | band | 0.1 | 0.005 | high, low | capacitance, rise_capacitance, fall_capacitance | synthetic only |
| `AUDIT_LEAKAGE` | audited leakage | band | 0.2 | 0.005 | high, low | leakage_power, cell_leakage_power | synthetic only |
| `AUDIT_CONSTRAINT` | audited recovery, removal, pulse width | band | 0.1 or 0.005 absolute | 0.005 | high, low | recovery, removal, min_pulse_width | synthetic only |
| `AUDIT_PUSHOUT` | a raced output's crossing over its unraced delay (recovery met) | at_most | 1.1 | 0.001 x | high | recovery | synthetic only |
| `AUDIT_GLITCH` | how far a raced or held output moves (removal met, state held) | below | 0.1 | 0.001 VDD | high | removal, hold | synthetic only |
| `ROUTE` | detailed-route violations of a routed block | none | 0 | 1 violations | high | - | `test_block::test_one_detailed_route_violation_is_caught` |
| `BLOCK_DRC` | kit DRC violations of a routed block's merged GDS | none | 0 | 1 violations | high | - | `test_block::test_one_routed_drc_violation_is_caught_and_a_pair_at_the_rule_is_not` |
| `BLOCK_LVS` | kit LVS differences of a routed block | none | 0 | 1 differences | high | - | `test_block::test_a_pin_label_moved_in_one_cell_fails_the_block_lvs` |
| `UNCUT_LOOPS` | OpenSTA loops that the SDC does not cut at a latch enable | none | 0 | 1 loops | high | - | `test_block::test_one_loop_that_passes_no_latch_enable_is_caught`; `test_sta_loops::test_the_case_of_one_loop_fails_the_blocks_and_the_adders_loop_gates` |
| `ADDER_LOOPS` | OpenSTA loops through our C-elements in the adder | none | 0 | 1 loops | high | - | `test_sta_loops::test_the_case_of_one_loop_fails_the_blocks_and_the_adders_loop_gates` |
| `KIT_LOOP_CUTS` | arcs OpenSTA cuts in the kit-only adder (one per gate-built C-element) | at_least | 32 | 1 arcs | low | - | synthetic only |
| `RESET_SLACK` | slack of a reset's recovery, removal and pulse width in the block | above | 0 | 0.001 ns | low | recovery, removal, min_pulse_width | `test_block::test_a_reset_released_just_past_its_slack_is_caught`; `test_block::test_opensta_checks_the_reset_pulse_width_of_every_reset_in_the_block` |
| `UNREPORTED_RESETS` | reset and set pins' checks an OpenSTA report leaves out | none | 0 | 1 checks | high | recovery, removal, min_pulse_width | `test_sta_checks::test_one_pin_without_one_check_is_named_alone`; `test_sta_checks::test_one_pin_without_its_pulse_width_is_named_alone`; `test_sta_checks::test_a_reset_recipe_that_reports_one_pin_fewer_is_caught`; `test_block::test_the_case_of_a_reset_recipe_that_reported_one_pin_of_the_block` |
| `GLS_MARGIN` | the routed adder's worst forward margin in its test bench | above | 0 | 0.001 ns | low | - | synthetic only |
| `ACTIVITY` | a C-element's activity against dA.dB/(dA+dB) of its inputs | band | 0.01 | 0.0001 | high, low | - | synthetic only |
| `SPEC_DIFFS` | values of an SDC, config.mk, STA script or Liberty limit not the spec's | none | 0 | 1 values | high | sdc, config.mk, sta script, liberty | `test_spec::test_an_sdc_with_one_value_changed_is_caught`; `test_spec::test_a_config_mk_with_one_value_changed_is_caught`; `test_spec::test_an_sta_script_with_one_value_changed_is_caught`; `test_spec::test_a_liberty_with_one_limit_changed_is_caught` |
| `RC_ORDER` | a lighter RC corner's SPEF capacitance over the next heavier one's | below | 1 | 0.0001 x | high | - | `test_block::test_each_corner_reads_the_spef_of_the_rc_corner_the_spec_pairs_with_it` |
| `IDLE_POWER` | an inverter's power behind a C-element OpenSTA gives no activity | below | 1e-09 | 1e-12 W | high | - | synthetic only |
