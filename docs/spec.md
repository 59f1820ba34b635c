# One spec for constraints, derates, limits and RC corners

`flows/spec.toml` states every value our flows and views constrain with.
`tests/test_spec.py` compares each file that constrains with it and fails on
any difference; for each kind of file a copy with one value changed by its
smallest step (1 ps, one pin, one digit) is caught. The reader is
`link_muller/flows/spec.py`.

## What it holds

| section | what | compared with |
|---|---|---|
| `derates` | the timing derates: none (`[]`). Corner spread comes from the Liberty corners and their RC corners | every SDC and every script: no `set_timing_derate` |
| `corner.<typ,slow,fast>` | the Liberty corner each flow corner times at and the RC corner paired with it | the library's corner names, the flows' `ADDITIONAL_*_LIBS`, the scripts' `read_liberty` and `read_spef` |
| `rc` | the kit's OpenRCX rules of each RC corner (`min`, `nom`, `max`) in `$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx/`, and their order by capacitance | the files exist there (nothing is copied into the repository); the scripts' `extract_parasitics`; the routed block's SPEFs |
| `liberty` | header `default_max_capacitance`, `default_max_transition`, `default_max_fanout`, `default_fanout_load`; inputs' `max_transition`; outputs' `min_capacitance` and `max_capacitance` per drive | every committed `library/*.lib` at all six corners; the kit's own header and `sg13g2_inv_k` at all six corners. The Liberty writer reads them from the spec, but `min_capacitance`, which is the first point of its tables' load axis |
| `sdc.<name>` | per SDC (and the power recipe): clocks (name, period, waveform, sources), input and output delays, disabled arcs, every other command, and the variables a user may set first with their defaults | the file, run in a Tcl interpreter in which every SDC command is recorded (`link_muller/flows/tclrecord.py`): Tcl expands variables, `expr` and `if`, so the record is what OpenSTA is told |
| `flow.<name>` | every variable each `flows/*/config.mk` sets, in each case of its command-line variables (the adder: both variants, both sizes). No `CORNERS`, no `*_SLACK_MARGIN` | the file as GNU make expands it (`LM_ROOT`, `LM_LIB` left as written) |
| `sta.<flow>` | the corners each flow times at, the SDF corner, and per script (block: timing, reset checks, pulse checks, SDF; adder: timing, power, SDF) the SDC it reads, the files it sources and the `sta_*` variables it sets | the scripts that `link_muller/flows/` writes, recorded the same way: their Liberty, SPEF, SDC, sourced files, extraction rules, settings, and no constraint of their own |

The SDC files stay plain SDC (users copy them); they are checked against the
spec, not generated from it. A new SDC, recipe or `config.mk` under `flows/`
fails the test until the spec holds it.

## RC corners: which rules, and why

| Liberty corner | RC corner | rules (kit, `libs.tech/librelane/openrcx/`) |
|---|---|---|
| typ (`typ_1p20V_25C`) | nom | `ihp-sg13g2.nom.magic.rules` |
| slow (`slow_1p08V_125C`) | max | `ihp-sg13g2.max.magic.rules` |
| fast (`fast_1p32V_m40C`) | min | `ihp-sg13g2.min.magic.rules` |

The kit ships two families of OpenRCX rules: `IHP_rcx_patterns.rules`, one
nominal corner generated with a reference extractor (the kit's default,
which ORFS's platform copies as `rcx_patterns.rules` and uses for
`6_final.spef`), and the Magic-derived `ihp-sg13g2.{nom,min,max}.magic.rules`.
Only the second has a min and a max, and the kit's own multi-corner set-up
(`libs.tech/librelane/config.tcl`, `RCX_RULESETS` `nom_*`/`min_*`/`max_*`)
takes all three from it. Mixing the families does not work: on the routed
`lm_block` the total net capacitance is 0.236 pF with `IHP_rcx_patterns`,
against 0.432 (min), 0.495 (nom) and 0.551 pF (max) with the Magic family,
so typ with the patterns would be lighter than fast. So all three come from
the Magic family, slow with the heaviest and fast with the lightest wire
(max has both more capacitance and more resistance: the block's resistors
sum to 8.92, 9.07 and 9.23 kohm at min, nom and max).
The price: our typ wire is about twice as heavy as ORFS's own
`6_final.spef`, which our timing, SDF and power no longer read.

`make block` extracts one SPEF per RC corner from `6_final.odb`
(`build/block/rcx/lm_block_<rc>.spef`) and each OpenSTA corner reads its
own; the adder, timed at typ only, extracts its renamed design at `nom`.
`tests/test_block.py` checks on the routed block that the three corners
read three different SPEFs, each named for the spec's RC corner, with
capacitance rising min < nom < max; slow and fast exchanged, and the nom
SPEF put in the min one's place (capacitance equal, not less), are caught.
