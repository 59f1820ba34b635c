# What the library's runs cost, and how it is measured

Times and speeds are benchmarks, never tests: a make target writes a report,
and the unmet list reads its figure (`docs/unmet.md`).

## `make bench`: characterisation, core-seconds per table point

`reports/bench.md` characterises the whole library as `make` does (every
cell at every corner, every kind of table, `nproc` ngspice runs side by side)
and divides the ngspice processes' user + system time of each kind of work by
the table points it fills (a delay/transition/power point of an arc, one
recovery or removal value, one pulse width, one passive power value, one
capacitance, one leakage state).

The figure depends on the machine: the same build has taken 1.6x as long on
one day as on another, and eight runs side by side take more core-seconds
each than one alone (0.07 against 0.045 per arc point). Compare figures of
one day and one command.

## Where characterisation spends its time, and what was done about it

- Each ngspice process reads the kit's model library first: 0.2 s, more
  than a short run. A cell's capacitances (every pin and edge, in the arc's
  state and every passive state) run in one deck, and so do all its passive
  edges; the held state changes between runs through a source `Bhold` that
  ties Y to `v(ystart)` for the DC start and lets go at 1 ps, where `.ic`
  would need a new deck (`reset` reloads the models too). A capacitance run
  stops once the pin is well past its 50% crossing.
- Recovery, removal and pulse width are searches, one run per trial offset.
  They start in a bracket of 5% round the value the table's earlier points
  predict, move it (one run each, twice as far each time, then to the end
  of the range that brackets the root by construction) where it misses,
  and close it by regula falsi with the Illinois rule, which keeps
  converging where the pass metric saturates away from its root. The unraced
  delay of a race depends on the control's slew only, so it is simulated
  once per control slew. 11-12 runs a point where there were 16.5-19
  (`lm_c2r_1` and `lm_c2s_1` at typical); a pulse width 9 where there were 13.
- Arcs (49 runs a deck) are at their floor for the accuracy they keep: an
  input edge without breakpoints (a B-source following the same shape)
  takes a third fewer time steps, but its lightest-load transition lands
  4.9% off a 0.5 ps fixed-step reference where the breakpointed edge lands
  2.9% off; `reltol` 1e-3 instead of 1e-4 lands 20% off.

## `make times`: `make` and `make test` on 8 and on 2 cores

A clean clone of HEAD, `make` and then `make test`, each under `taskset` on
the cores given. `make test` (tests/conftest.py) writes one line per test to
`build/test/cpu/<worker>.jsonl`: the core-seconds of the test's process and
of every child it waited for (ngspice, KLayout, OpenROAD, a process pool's
workers), setup included; the library's characterisation, which `make test`
starts in the background as soon as it has collected a test that needs it
(the longest single piece of work; started by that test, which comes late,
it ended the run alone), writes its own line.

`reports/times.md` adds them up: the tests whose id names a cell and the
characterisation are the cells' cost, divided by the number of cells; the
rest (the routed block and adders, calibration on kit cells, damaged copies,
the spec) is fixed. A library of N cells then takes, on 2 cores, today's wall
scaled by (fixed + N x per cell) / today's total: the prediction assumes the
new cells cost what today's do on average and that 2 cores stay as busy.
