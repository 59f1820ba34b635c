# The Liberty audit

The Liberty is what a user's timing, power and synthesis tools believe about
our cells. `make test` proves it with a bench that shares no code with the
characteriser that wrote it, so that a fault in the characteriser cannot hide
behind the same fault in its check. `make audit` runs the same audit and
writes `reports/audit.md`.

## What is independent

| | characteriser (`link_muller/characterisation/`) | audit (`link_muller/checks/audit*.py`) |
|---|---|---|
| netlist | Magic's extraction | its own call of the same extraction command |
| input edges | a PWL copy of a kit inverter's output, scaled to the slew | a real, Magic-extracted kit inverter (`sg13g2_inv_1` ... `_16`) driven by a 20 ps ramp, its load capacitor sized per corner for the slew (`audit_sim.calibrate`), and the slew the pin actually got read back; low pulses as the higher of two such whole edges |
| a state | the DC operating point with Y held (by `.ic`; for capacitance and passive power, which change state within one deck, by a source `Bhold` that lets go at 1 ps) | a walk of the inputs, one at a time, from a vector that forces Y |
| a deck | one cell, points one after another (`alter`) | many copies of the cell side by side, each with its own drivers, load and supply |
| time steps | gear, trtol 1 | trapezoidal (steps that keep charge), trtol 1, reltol 1e-4 |
| figures | ngspice `meas` | its own reader of ngspice's binary raw file (crossings, slews, integrals) |
| recovery, removal, pulse width | a search for the boundary | copies at the table's value and 1.25 bands either side (again, shifted, where a copy's edges landed too far from their aim to reach one band) |
| capacitance | a step through a resistor, matched to a capacitor | the kit inverter's own 50% delay into the pin, matched to a plain capacitor on the same inverter |
| leakage | 10-20 ns after a DC start | 200 us held after the walk (stack nodes settle through leakage) |
| Liberty | `characterisation/libread.py` | `checks/audit_lib.py`, a parse of the whole file, and the table lookup a tool does (bilinear, linear beyond the ends) |

Shared: the kit's files, the corner list and the extraction command.

## What is checked

For every cell at each of the six corners (`audit.measure`):

- **Arcs**: every state of every arc (a control's forcing arc in each side-input
  state) at the largest slew x largest load, at a seeded interior point and
  at the point where the Liberty's rise and fall tables of every arc lie
  furthest apart (so that the two exchanged cannot hide):
  `cell_rise`/`cell_fall` and `*_transition` against the worst state;
  `rise_power`/`fall_power` against the library's split of the simulated
  supply energies (each arc's energy less its leakage, less half the load's
  C V^2 and half the difference of the mean rise and mean fall energies), the
  worst state's.
- **Sense and type**: each timing group's `timing_sense` is the way Y moved
  in simulation for the arcs it holds; a control's forcing fall must be
  `clear`/`preset` when simulation shows Y forced from every state and held
  while the data inputs walk every vector under the low control; its release
  is `combinational` with the `when` of exactly the states in which it moved
  Y; every simulated arc is in some group.
- **Input pins**: two seeded `internal_power` (when) groups per cell and
  corner, one at the largest slew: a rise and a fall while Y holds, after a
  warm-up pair, less the leakage; each pin's `rise/fall_capacitance` in the
  state where that edge moves Y (else the mean of the others), `capacitance`,
  and every state simulated (the arcs' and two seeded passive states) inside
  its `*_capacitance_range` within the band, each value inside its own range.
- **Leakage**: every stable state's `leakage_power` and `cell_leakage_power`.
- **Constraints**: each race (a release against the data edge that withdraws
  the move) at one point, the largest slews and a seeded interior point in
  turn; `min_pulse_width` at the largest and a seeded interior slew, the
  widest of the held states the pulse must force. A value is outside its band
  on evidence only: a copy that failed one band or more past it on the side
  where the check should pass (the table optimistic), or copies that passed
  one band or more short of it (too pessimistic); otherwise the switch the
  copies bracket must lie within the band, and where they bracket none the
  value is undecided and fails. The checks exist for every race and control
  the behaviour has.
- **The library table** of `reports/characterisation.md` (delay, energy,
  leakage, input capacitance at 96.6 ps, 10 fF, typical).

Bands, the larger of the two: delay and transition 10% or 3 ps; energy 15%;
capacitance 10%; leakage 20%; recovery, removal and pulse width 10% or 5 ps.

An entry outside its band is listed in `reports/audit.md`, and its family is a
row of `unmet.toml` with the count: the test fails if the list or the count is
stale, or if a family fails with no row.

## The bench against the kit

The same bench on the kit's `sg13g2_inv_1`, `sg13g2_nand2_1` and
`sg13g2_dlhq_1` against the kit's own Liberty at the six corners, same bands:
capacitance on Magic's extraction (the kit's figures include the pins'
wiring); delay, transition, leakage and energy per cycle on the kit's
schematic netlist (Magic's wiring slows `sg13g2_dlhq_1` by 13-17% at small
loads and adds the C V^2 of the output's wiring to every energy; the kit's
figures follow the schematic).

## Faults that must be caught

`tests/test_audit.py` damages a copy of the committed typical Liberty
(`lm_c2r_1`, which has every entry type) and asserts the audit names the
damaged entry, which it passes undamaged: each entry type's table or value
times 2 and times 0.5; `cell_rise`/`cell_fall` exchanged in one arc;
`rise_transition`/`fall_transition` exchanged; `positive_unate` for
`negative_unate`; a capacitance range with min and max exchanged; the clear
arc written from its fastest side-input state; a removal group deleted; the
clear arc made `combinational`.

## Cost

About 100 core-seconds a corner for the twelve cells and the three kit cells
(`reports/audit.md` gives the figure of its run). The decks hold eight copies
(sixteen for the short capacitance runs): every device is evaluated at every
time step of its deck, so a deck of many copies costs more per copy, while a
few share ngspice's start-up and operating point. Walks step on one grid and
the measured edges of a deck start together, so that their fine time steps
are shared.
