# link-muller

Asynchronous standard cells for IHP SG13G2: Muller C-elements drawn by our own
generator (Python on `klayout.db`) in the kit's 3.78 um rows, so they abut the
kit's `sg13g2_stdcell` cells and route beside them.

## Quick start (a fresh `chip` machine)

```sh
make        # build the library: every cell's GDS and CDL in build/lib/
make test   # run every check (DRC, LVS, XOR against the kit, abutment, damaged copies, every corner)
```

CI runs `.ci/run`: `make test`, then (pass or fail) `make unmet`, the list of
figures not yet met (see [Figures not yet met](#figures-not-yet-met)). It
needs nothing from your environment and runs as well with an empty one and an
empty `HOME` (`env -i HOME=$(mktemp -d) .ci/run`): first `.ci/env` (which you
can source yourself) sets `PATH` to the tools (`/usr/local/bin` on a `chip`
machine), `PDK_ROOT` (`/opt/pdk`), `FLOW_HOME` (`/opt/orfs/flow`),
`PYTHON_EXE`, `LANG` and `TMPDIR` where they are unset, installs with
`apt-get` only those of Debian's `make`, `git`, `util-linux`, `tar`,
`python3`, `python3-venv` and `python3-tk` (the spec test's Tcl) that are
missing, and stops, naming them, if
KLayout, Magic, Netgen, ngspice, Yosys, OpenROAD, OpenSTA, Icarus or the kit
are not there (the machine brings those; Debian's versions would give other
figures).

The tests that run an issue's case read it from `shared/cases/c-<name>/`
beside this checkout, else from `/work/shared/cases` (`$LM_CASES` names
another folder first); where it is missing, those tests fail.

The kit is taken from `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`). `make`
creates a virtual environment in `build/venv` from `requirements.txt`
(KLayout's Python module, pytest, pytest-xdist) with the first `python3` on
`PATH` (3.11 or 3.13 alike: the views come out byte for byte the same); nothing
else is installed.

## Targets

| target | makes | time (8 cores / 2 cores) |
|---|---|---|
| `make` | every cell and view in `build/lib/`: `gds/<cell>.gds`, `cdl/<cell>.cdl`, `link_muller.{gds,cdl,lef,v}`, `link_muller_blackbox.v`, `link_muller_<corner>.lib` at the kit's six corners (`typ_1p20V_25C`, `slow_1p08V_125C`, `fast_1p32V_m40C`, `typ_1p50V_25C`, `slow_1p35V_125C`, `fast_1p65V_m40C`) | see `reports/times.md` (layout and CDL of all cells: under 1 s; the rest is characterisation: 12 cells x 6 corners) |
| `make test` | every check, one line per cell and check with result and time; run folders in `build/test/` | see `reports/times.md` |
| `make library` | copies the built LEF, Liberty and Verilog into `library/` (committed; `make test` fails if they are stale) | as `make` |
| `make report` | `reports/characterisation.md`: every cell beside its kit-only twin at all six corners, drive, constraint tables between their points, the bench's calibration (delay; capacitance, energy, leakage) | 4 min / - |
| `make audit` | `reports/audit.md`: the committed Liberty against a bench that shares no code with the characteriser (`docs/audit.md`): a seeded sample of every entry type of every cell at the six corners, the same bench on the kit's own cells, and the report's library table | 3 min / - |
| `make bench` | `reports/bench.md`: what characterisation costs, core-seconds per table point by kind of table, over the whole build (every cell at every corner) | as `make` |
| `make times` | `reports/times.md`: `make` and `make test` timed in a clean clone of HEAD under `taskset` on 8 and on 2 cores (`CORES="8 2"`), make test's core-seconds (fixed, and per cell) and what a library of 24 cells would take on 2 cores | the sum of those |
| `make unmet` | prints `unmet.toml`, the figures not yet met, as a table | |
| `make release` | `build/release/link_muller-<version>.tar.gz`: GDS, CDL, LEF, Liberty at every corner, Verilog models and blackboxes, the KLayout PCell library (`klayout/link_muller`, `pcells.register_library()`), the usage section of this README, the reports and `SHA256SUMS`; regenerates byte for byte from the same commit. Refused, with one line naming the rows, while `unmet.toml` holds a row | 10 s |
| `make vectors` | `tests/cases/<cell>.vec`, the input sequences of the extracted-vs-model check | 1 s |
| `make block` | `reports/block.md`: `lm_block` (every cell, `flows/block/`) through ORFS in `build/block/`, then the kit's DRC and LVS on the merged GDS, OpenSTA at three corners (each with the SPEF of the RC corner `flows/spec.toml` pairs with it), the block's test bench on the routed netlist with SDF | 3.2 min / 5.5 min after `make` |
| `make adder` | `reports/adder.md`: the dual-rail adder proof (`flows/adder/`): the SBFA and DBFA against the paper's equations and `lm_adder8` on 1000 words in Icarus, then `lm_adder8` through ORFS twice (ours, kit only) in `build/adder8/`, each routed netlist on the same test bench with SDF, OpenSTA, power from the simulation's activity | 2.4 min / 4.5 min after `make` |
| `make adder32` | `reports/adder32.md`: the same for `lm_adder32` (2 SBFAs + 15 DBFAs, the paper's Adder15); not part of `make test` (two 32-bit flows would take CI's 2-core budget) | 4.5 min on 8 cores after `make` |
| `make png` | `build/lib/png/<cell>.png`, a picture of each cell's layout (KLayout `LayoutView`, the kit's colours) | 2 s after `make` |
| `make list` | the cell names | |
| `make clean` | removes `build/` | |

`make` and `make test` run on `nproc` parallel jobs. Tools used where the
machine has them: KLayout (DRC, LVS, layout), Magic (extraction), ngspice 45,
Icarus Verilog, Yosys, OpenSTA, OpenROAD.

How long `make test` takes as the library grows: `reports/times.md` splits
its core-seconds into a fixed part and a part per cell (`docs/cost.md`). A
library of 24 cells: make test on 2 cores 107 min (`make times`), past CI's
60 minutes: the list of figures not yet met holds it.

## Using the library

The committed views in `library/` are what a design needs: `link_muller.lef`
(read after the kit's `sg13g2_tech.lef` and `sg13g2_stdcell.lef`),
`link_muller_<corner>.lib` (OpenSTA, OpenROAD, Yosys `read_liberty -lib`),
`link_muller.v` (simulation models: UDPs with a hold state and `specify`
paths, for Icarus, which runs the paths with SDF delays but none of the
timing checks: see "Simulation models") and `link_muller_blackbox.v` (for
Yosys, which reads no UDPs: instantiate the cells by name). The GDS and the
CDL come from `make` (`build/lib/link_muller.gds`,
`build/lib/link_muller.cdl`). A release archive (`make release`) holds all
of them: `gds/`, `cdl/`, `lef/`, `lib/`, `verilog/`, and
`klayout/link_muller/`, our PCells for the KLayout GUI (add `klayout/` to
Python's path, then `from link_muller import pcells;
pcells.register_library()`; the kit is read from `$PDK_ROOT`).

Each `.SUBCKT` line of the CDL lists its ports as the Verilog module does,
then the supplies (`lm_c2p_1 Y A P VDD VSS`): that order is what a
positional instance binds to. The kit's `run_lvs.py` run on one cell does
not check it (given a CDL with two ports exchanged, it says the netlists
match); `make test` does, with each cell instantiated by position in a top
cell (What `make test` checks, item 3). Check a CDL you edit the same way (in
this repository, `link_muller.checks.lvs.run_cell`), not with the kit's
deck on the cell alone.

In OpenROAD-flow-scripts (platform ihp-sg13g2), add the library to your
design's `config.mk` without copying the platform, as `flows/block/config.mk`
does:

```make
export ADDITIONAL_LEFS      = $(LM_ROOT)/library/link_muller.lef
export ADDITIONAL_GDS       = $(LM_ROOT)/build/lib/link_muller.gds
export ADDITIONAL_TYP_LIBS  = $(LM_ROOT)/library/link_muller_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(LM_ROOT)/library/link_muller_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(LM_ROOT)/library/link_muller_fast_1p32V_m40C.lib
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
```

(on ihp-sg13g2 plain `ADDITIONAL_LIBS` is not read; fill cells only, since
`sg13g2_decap_*` beside some kit cells break M1.b). Instantiate the cells by
name in the RTL: synthesis never infers a C-element. A handshake ring is a
loop for STA: cut it where you mean to, as `flows/block/constraint.sdc` does
at the latches' enable inputs, and run OpenSTA with
`set sta_dynamic_loop_breaking 1` (its levelizer lists the rings whatever the
SDC says; dynamic loop breaking keeps its own cuts from hiding paths).

ORFS writes one `6_final.spef`, extracted with the platform's nominal rules.
To time each Liberty corner with its own wire, extract once per RC corner
with the kit's OpenRCX rules where they lie and give each OpenSTA corner its
SPEF, paired as `flows/spec.toml` pairs them (typ with nom, slow with max,
fast with min, all three of the kit's Magic-derived family: `docs/spec.md`
says why), as `make block` does:

```tcl
# in openroad, once per RC corner (here max, for the slow Liberty corner)
read_db results/ihp-sg13g2/<design>/base/6_final.odb
define_process_corner -ext_model_index 0 max
extract_parasitics -ext_model_file $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.max.magic.rules
write_spef <design>_max.spef
```

The Liberty comes at the kit's six corners, named as the kit names its own
(`link_muller_typ_1p20V_25C.lib` beside `sg13g2_stdcell_typ_1p20V_25C.lib`);
for a 1.5 V design take the `*_1p50V_25C`, `*_1p35V_125C` and `*_1p65V_m40C`
files. Each file's `revision` and the LEF's first line carry the library's
version (`link_muller/__init__.py`, the one place it is set).

### Drive suffixes

A suffix `_k` means the strength of the kit's `sg13g2_inv_k`: the cell's
Liberty carries that inverter's load axis and `max_capacitance` (the kit
doubles both per drive: 0.3 pF for `_1`, 0.6 pF for `_2`), so that
`repair_design` upsizes a `_1` to its `_2` where the load asks for it, and
`cell_footprint` (the name without the suffix) with
`in_place_swap_mode : match_footprint` lets it swap them in place.
`reports/characterisation.md` (section Drive) gives each cell's output
resistance against `sg13g2_inv_k`; where a cell is weaker than its suffix
says (today the set cells' falling edge, through their NAND stack) the
figure is in the list of figures not yet met. Every `_2` is faster than its
`_1` at every slew and corner from 0.3 pF up (a test).

### Reset and set timing in OpenSTA

Recovery and removal of `RESET_B`/`SET_B` are related to the data pins A and
B, and OpenSTA checks such a group only when its related pin carries a clock;
in a handshake design they carry data, so with a virtual clock
`report_checks -to u/RESET_B` finds nothing and says nothing. Run the checks
in a separate OpenSTA session, after the design's own SDC, with
`flows/block/reset_checks.sdc`: it makes the data pins of every
`lm_c2r_*`/`lm_c2s_*` the sources of an ideal clock whose edges stand for the
handshake's first and last data edges around the release (`T_SEP` ns after
it, `PERIOD - T_SEP` before it), with the reset port's input delay
`RST_DLY`. Then, with the Tcl variable `LM_ROOT` set to where this library
lies,

```tcl
set RESET_PORT rst_n; set T_SEP 5.0; set PERIOD 10.0; set RST_DLY 0.0
source $LM_ROOT/flows/block/reset_checks.sdc
set ends [concat \
  [get_pins -of_objects [get_cells -hierarchical -filter "ref_name =~ lm_c2r_*"] -filter "name == RESET_B"] \
  [get_pins -of_objects [get_cells -hierarchical -filter "ref_name =~ lm_c2s_*"] -filter "name == SET_B"]]
report_checks -to $ends -path_delay max -group_path_count [llength $ends] -endpoint_path_count 1   ;# recovery
report_checks -to $ends -path_delay min -group_path_count [llength $ends] -endpoint_path_count 1   ;# removal
```

reports a recovery and a removal check at every reset and set pin (slack =
`T_SEP` less the recovery and the reset net's delay; the test suite releases
the reset 4.9 ns late and sees every recovery violated). Keep
`-group_path_count`: `report_checks` shows one path per path group unless
told otherwise, and these checks all fall in one group (`asynchronous`), so
without it each command reports one pin of the whole design. In a session
of its own, `flows/block/reset_pulse.sdc` checks the `min_pulse_width` of
every reset/set pin against the low pulse the design gives (`RESET_LOW`
ns):

```tcl
set RESET_PORT rst_n; set RESET_LOW 10.0
source $LM_ROOT/flows/block/reset_pulse.sdc
report_check_types -min_pulse_width -verbose -max_count [llength [get_pins -hierarchical *]]
```

(without `-max_count` OpenSTA shows one pin; with a fixed count, no more
than that many).

### Vectorless power

OpenSTA propagates switching activity only through output pins that have a
Liberty `function` or sit in an ff/latch group; a statetable output gets
none, so `report_power` without simulation activity gives 0 for every
C-element's switching and for everything it drives (only the inputs' own
internal power remains). No Liberty form fixes this without lying about the
cell: a C-element is not a function of its inputs, and an ff/latch group would
make OpenSTA time it as a latch. So the library ships a recipe,
`flows/power/lm_activity.tcl`, which gives each statetable output the
stationary activity of its table driven by its inputs' densities (a 2-input
C-element whose inputs toggle at densities dA, dB toggles at
dA.dB/(dA+dB)):

```tcl
source $LM_ROOT/flows/power/lm_activity.tcl
celem_annotate_activity $LM_ROOT/library/link_muller_typ_1p20V_25C.lib
report_power
```

Inside a handshake ring the inputs are not independent and the passes decay
towards 0 (it says so): take the activity from simulation there
(`read_vcd`/`read_saif`), as `make adder` does.

### Simulation models

`link_muller.v` models each cell with a UDP that holds its state and a
`notifier` input, as the kit's flip-flops do: the `specify` block has a path
per input (the release of a control as an `if` path matching the Liberty's
`sdf_cond`), `$recrem` of each control's release against the data edges it
races and `$width` of its low pulse, all into the notifier, whose toggle
makes a held Y `x` (an input that forces Y still wins). Delays and limits
are 0.0, as in the kit's models: SDF carries the values.

**No simulator on this machine runs those timing checks.** Icarus 13
compiles them with "warning: Timing checks are not supported" at every
`$recrem` and `$width`, and its SDF reader skips `TIMINGCHECK` ("TIMINGCHECK
not supported"); Verilator 5 ignores the whole `specify` block. So in
Icarus a reset or set released inside its recovery or removal window, or a
pulse narrower than its `min_pulse_width`, never reaches the notifier: Y
does what the UDP computes from the new inputs, and no warning says a check
was missed. The issues' case `c-icarus-recrem` (`lm_c2r_1`, RESET_B released
10 ps before A falls, a 0.2 ns recovery in its SDF) gives Y = 1 where a
simulator that ran the check would give `x`; `tests/test_verilog.py` runs it
and counts Icarus's warnings against the model's checks, and the list of
what is not yet met holds the row. The checks are there for a simulator that
runs them with an SDF's values; none of our runs has fired one. In Icarus a
passing gate-level run says nothing of reset timing: check it with OpenSTA,
as `flows/block/reset_checks.sdc` and `reset_pulse.sdc` do for the block
(recovery, removal and pulse width of every RESET_B and SET_B from the
Liberty; item 10 below).

### Other tools

LEF outputs carry `ANTENNADIFFAREA` (the drain diffusion their Metal1
contacts, computed from the layout as the kit's LEF counts it; the same
computation reproduces every value of the kit's LEF), inputs
`ANTENNAGATEAREA`, so OpenROAD's antenna check treats a net our cell drives
as the kit's inverter's. Pins are Metal1 rectangles with their labels on
plain Metal1 (off every contact), so Magic's plain extraction with the kit's
magicrc (`gds read; load; extract all; ext2spice lvs; ext2spice`, no `port
makeall`) lists every pin as a port.

## Cells

| cell | pins | Y rises when | Y falls when | otherwise | size | transistors |
|---|---|---|---|---|---|---|
| `lm_c2_1` | A B -> Y | A=B=1 | A=B=0 | holds | 8 sites, 14.52 um2 | 12 |
| `lm_c2_2` | A B -> Y | A=B=1 | A=B=0 | holds | 9 sites, 16.33 um2 | 14 |
| `lm_c2r_1` | A B RESET_B -> Y | A=B=1 while RESET_B=1 | A=B=0, or at once while RESET_B=0 | holds | 11 sites, 19.96 um2 | 18 |
| `lm_c2s_1` | A B SET_B -> Y | A=B=1, or at once while SET_B=0 | A=B=0 while SET_B=1 | holds | 9 sites, 16.33 um2 | 14 |
| `lm_c2r_2` | A B RESET_B -> Y | as `lm_c2r_1` | | | 12 sites, 21.77 um2 | 20 |
| `lm_c3_1` | A B C -> Y | A=B=C=1 | A=B=C=0 | holds | 11 sites, 19.96 um2 | 18 |
| `lm_c3_2` | A B C -> Y | A=B=C=1 | A=B=C=0 | holds | 13 sites, 23.59 um2 | 22 |
| `lm_c2p_1` | A (symmetric) P (plus) -> Y | A=P=1 | A=0 | holds | 7 sites, 12.70 um2 | 8 |
| `lm_c2m_1` | A (symmetric) M (minus) -> Y | A=1 | A=M=0 | holds | 7 sites, 12.70 um2 | 8 |
| `lm_c3p_1` | A B (symmetric) P (plus) -> Y | A=B=P=1 | A=B=0 | holds | 10 sites, 18.14 um2 | 16 |
| `lm_c3m_1` | A B (symmetric) M (minus) -> Y | A=B=1 | A=B=M=0 | holds | 10 sites, 18.14 um2 | 16 |
| `lm_c2s_2` | A B SET_B -> Y | as `lm_c2s_1` | | | 12 sites, 21.77 um2 | 18 |

All are static: the core `X = !(A·B + (A+B)·Y)` (an inverting majority gate, 5
nmos + 5 pmos) has a full pull-up and pull-down in the hold state, and the
output stage `Y = !X` feeds Y back; no keeper fights. `lm_c2*_1` use majority
devices of 0.50/0.84 um (n/p) and an inverter of 0.66/1.04 um; `_2` uses
0.66/1.04 um majority devices and a two-finger inverter, which halves the
output resistance (see `reports/characterisation.md`, section Drive). The
3-input cells need four gate-contact tracks in the band (three input wires and
the Y feedback cross between the two halves of the row), which leaves 0.70 um
to the pmos: `lm_c3_1` has a two-finger output stage, `lm_c3_2` four, and
its feedback branch (the Y-gated pair and the parallel inputs) is 0.40 um wide
against the series stack's 0.66/0.70 um: at full width X's load doubled while
its pull-up did not, and `lm_c3_2` was no faster than `lm_c3_1` at 0.3 pF
with slow inputs.
The asymmetric 3-input cells have different n and p graphs: `lm_c3p_1` pulls X
down through A-B-P in series or Y in series with (A || B), and up through pA-pB
in series or pY in series with (pA || pB || pP); written with two branches from
X on both sides, one gate order (B A Y A B P) shares diffusion in both rows,
and X leaves the n row on T2 and the p row on T6 to meet on the inverter's
GatPoly. `lm_c3m_1` is its n/p dual (every track mirrored about the band).
Set and reset win by construction, never by a ratio. RESET_B low cuts every
path from X to VSS, the A-B stack (a series nmos on top of it) and the Y
feedback branch (a series nmos between X and the Y-gated nmos), and two pmos
pull X up; nothing fights them in any state at any corner, and Y = !X falls.
(The library's first reset cut only the A-B stack: with Y=1 the feedback
branch fought the reset pmos, and at the fs corner the nmos won, leaving Y at
1.198 V.) The four reset gates share diffusion with X and one GatPoly strap,
so the band holds four tracks, which leaves the pmos 0.70 um; `lm_c2r_1` has a
two-finger output stage and `lm_c2r_2` three, with the same 0.50 um core nmos
(wider ones held X low longer while a slow edge let the pmos pull up, and
`_2` fell later than `_1`). SET_B low acts on the output stage, a
NAND2(X, SET_B): it pulls Y up and cuts the NAND's own pull-down, and the core
then follows Y; `lm_c2s_2` has two NAND
fingers whose SET_B gates sit side by side on one GatPoly strap, X reaching the
outer gate along T3 and Y joining its n and p drains over the last rail column. Both
dominate the data inputs, and when released with A and B disagreeing Y keeps
the forced value (the extracted-vs-model check walks through these cases). A
switch-level check on each extracted netlist (`checks/fights.py`) proves it:
for every value of the inputs and of X and Y, no set of conducting channels
joins VDD to VSS. For
comparison, the gate loop that Yosys builds from the kit (nand2 + o21ai +
nand2) is 23.6 um2.

## How a cell is made

One description per cell (`link_muller/cells.py`): its transistors (type, W, L,
drain/gate/source nets) and a placement recipe (the order of the gate columns,
where each gate is contacted, the Metal1 routes on named tracks).

- `link_muller/technology.py` reads the kit: rule values by rule ID from
  `sg13g2_tech.json`, layer numbers from `sg13g2.lyp`, the `CoreSite` and rail
  width from the kit's cell LEF. No rule value is typed in our sources.
- `link_muller/pcells.py`: our PCells — contacts, gate contacts, wires, rails
  and ties, boundary, pins. `register_library()` registers them as the KLayout
  library `link_muller` for use in the GUI.
- `link_muller/layout.py`: the row generator. Every height of the row is derived
  from rules (see `Plan`): n Activ from pSD.j above the substrate tie, p Activ
  top from pSD.i inside the pSD that stops pSD.d1 short of the NWell tie,
  Metal1 tracks T2..T6 on pitch M1.a + M1.b between them. Diffusion sharing is
  worked out from the devices' nets; internal nodes used by only two series
  devices get no contact.
- `link_muller/views/cdl.py` writes the CDL from the transistor list — never
  from the layout — so LVS compares two independent things.
- `link_muller/checks/`: the kit's `run_drc.py` (full rule set,
  `--no_density`; errors counted from the `.lyrdb`), the kit's `run_lvs.py`
  (verdict read from the `.lvsdb`, since the script exits 0 on a mismatch), the
  XOR against every kit cell, the abutment array and the damage functions.

Every input pin gets a Via1 landing pad: a 0.16 um wire between two busy
tracks takes no via (its enclosure would come within M1_b of the neighbours),
so the generator searches, for each input, the places where a pad V1_a +
2 V1_c wide spanning the pin's track and a free neighbour clears all other
Metal1 by M1_b, and places the pads of all inputs together (`layout._pin_pads`).
Where an input had no such place (RESET_B, SET_B of `lm_c2s_2`, P and M of the
3-input asymmetric cells) the recipe moves a wire aside: Y steps onto another
track over that gate. OpenROAD's own pin access (the step ORFS runs before
global routing) is the judge, in the test suite: before the pads, 12 pins
(A of every 2-input core among them) had no access point and ORFS stopped.

The row follows the kit's architecture: boundary on prBoundary 189/4 at
(0,0)-(W,3.78), VSS and VDD Metal1 rails centred on y=0 and y=3.78, full-width
substrate tie (Activ + pSD) and NWell tie (Activ in NWell), NWell from 1.75 um
up, no nSD, pins on Metal1 pin (8/2) with labels on 8/25.

## What `make test` checks

0. Every limit a check judges by is a named gate (`link_muller/checks/gates.py`,
   [docs/gates.md](docs/gates.md)) with a case just inside it that passes and
   one just past it that fails, on each side and for each kind it judges; no
   test compares against a number of its own.
1. Every cell rebuilds from source (how long: `make bench`); bad input
   (unknown cell, impossible transistor size, missing kit, net names that
   differ only in case) is a one-line error
   and leaves no view behind.
2. The kit's DRC (full rules, `--no_density`) reports 0 errors on each cell alone
   (all cells in one run of the deck, 20 um apart, each marker carried to the
   top cell's coordinates and counted against the cell it lies by; a damaged
   cell checked beside a clean one gets the errors, its neighbour none) and on an abutment array: each cell beside `sg13g2_inv_1`, itself, its
   left-right mirror and `sg13g2_nand2_1`, in two rows, the second mirrored in Y
   sharing the VSS rail.
3. The kit's LVS matches each cell against its CDL, every schematic pin
   lands on the layout net of the same name (KLayout's comparer matches by
   topology, so a label on the wrong net would otherwise pass), and the
   ports on the CDL's `.SUBCKT` line lie in the cell's pin order. All cells
   go through one run of the deck (`lvs.run_cells`: deep mode, each cell an
   instance of a top cell whose schematic instantiates it by position in its
   pin order, each judged by its own circuit pair and by the top's nets on
   its pins; [docs/gates.md](docs/gates.md), LVS). Damaged CDL copies, each
   beside its clean cell in one run, caught: every two ports exchanged on
   the `.SUBCKT` line of every cell (160 copies, supplies included), and one
   device's W and another's L multiplied by 1 +- 1.02e-6, just past the
   comparer's relative 1e-6 (at 1 +- 0.98e-6 they match); the issues'
   case `c-lvs-port-order` (its two port swaps and its W + 0.5 nm). The
   keeper cuts and the swapped labels below go through the same run and are
   caught.
4. XOR of Activ, GatPoly and Metal1 against every cell of
   `sg13g2_stdcell.gds`, as drawn and mirrored, with the kit cell laid at
   every shift of one database unit across our boundary, taken inside the
   kit cell's footprint, exceeds 1 um2 for every cell. The least XOR over
   the shifts is found exactly, at the kinks of a piecewise-linear area,
   and KLayout's XOR at that shift must agree; it equals the least of
   KLayout's XOR taken at every shift on the issues' case
   `c-xor-offsite-edit` (against `sg13g2_nand2_1`, as drawn and mirrored),
   `lm_c2m_1` against `sg13g2_inv_1` and `lm_c3p_1` against
   `sg13g2_nand2_1` mirrored. A kit cell with an edit of up to 1 um2 inside
   its footprint is still a copy, and caught; so is one moved inside a
   wider cell by whole sites or off them, mirrored, with rails run across
   or beside another kit cell, or moved off the sites with its first gate,
   every gate or its first Metal1 shape edited, and the issues' cases
   `c-xor-shifted` and `c-xor-offsite-edit`. Ours are 1.95 um2 or more from
   the closest (`lm_c2m_1` and `lm_c2p_1` against `sg13g2_inv_1` 1.975 um
   in; `make test`, `tests/test_xor.py`, at 863ec40, 2026-12-18, KLayout
   0.30.12). Kit cells with no transistor (fill, antenna diode) are
   compared whole, at the origin.
5. Damaged copies, each caught: a Metal1 pair one grid step (5 nm) under M1.b
   and a GatPoly pair one step under Gat.b (DRC; the same pairs at exactly the
   rule are clean); the only contact of node X removed and the
   strap of the feedback stack's inner node cut, in every cell; the reset and
   set transistors removed (both drives), and the reset's feedback-branch nmos
   (LVS, and the switch-level check finds the fight it leaves); two inputs of each asymmetric cell
   swapped (A and P or M; B and P in `lm_c3p_1`) (LVS); Activ stretched to
   one grid step nearer the cell edge than half of Act.b, clean alone but
   caught in the abutment array (at half of Act.b it is clean there too); a kit cell renamed
   (and mirrored, or moved) caught by the XOR.
6. Views: the committed LEF and Liberty equal the regenerated ones; every LEF
   pin port is exactly the layout's Metal1 of its net (a pin moved one grid
   step in the LEF, each way, is caught); OpenROAD reads the LEF beside the kit's (a wrong SITE is caught);
   OpenSTA reads each corner's Liberty and reports exactly the arcs the cell's
   behaviour allows, the recovery/removal checks and the reset/set pulse
   widths (a missing arc is caught); Yosys reads each Liberty. Each `_k` has
   the load axis and `max_capacitance` of `sg13g2_inv_k`, and every arc of a
   `_2` beats its `_1` at 0.3 pF at every slew and corner (a `max_capacitance`
   one step off its drive's, a `_2` exactly as fast as its `_1`, and
   `lm_c2r_1`/`_2` exchanged, are caught; one printed step faster passes).
   Every input's `rise/fall_capacitance` lies within its range (one printed
   step past either end is caught). Every output has the layout's
   `ANTENNADIFFAREA` (the method reproduces the kit's own LEF on every kit
   cell; a value one printed unit off either way, or removed, is caught).
   OpenROAD's resizer finds exactly each family's drives as in-place
   equivalents (`cell_footprint`; a changed footprint is caught).
7. Silicon against model, at every corner: the extracted netlist (Magic, with
   parasitic capacitance) simulated in ngspice on the sequence in
   `tests/cases/<cell>.vec` (at least 200 single-input changes, every hold
   case) gives the same settled Y as the Verilog model in Icarus, with zero
   mismatches, at 26 corners (`link_muller/corners.py`): each of the kit's
   five MOS corners (tt ss ff sf fs) at 1.20 V 25 C, 1.08 V 125 C and 1.32 V
   -40 C; sf and fs also at 1.08 V -40 C and 1.32 V 125 C; tt 1.50 V 25 C,
   ss 1.35 V 125 C, ff 1.65 V -40 C; sf and fs at both 1.5 V extremes. Each
   corner is judged on its own count (`sim_model.failing`), and a corner with
   no result is an error. One step's Y read as the other value at the first
   or the last of the 26 corners alone (a planted fault, item 18) fails the
   check at that corner alone; with no step flipped, all 26 pass. The model
   with its hold state removed is caught. Set and reset by construction: in
   no state of any extracted cell (inputs, X and Y at any values) do
   conducting channels join VDD to VSS; the reset with its feedback-branch
   nmos removed (the library's first reset) is caught.
7a. Pins as a user's tools see them: Magic's plain extraction (kit magicrc, no
   `port makeall`) lists every pin of every cell as a port, and every label
   sits on plain Metal1 of its pin; pins drawn as merged polygons (Magic drops
   A and Y of `lm_c2_1`) and a label moved onto a contact are caught.
8. One arc per cell, picked by a seeded draw, re-simulated from scratch at a
   table point off the first index (a clear/preset arc in each of its states,
   the worst), lands within 10% of the committed Liberty; a `cell_rise` and a
   `cell_fall` of `lm_c2_1` set 9.5% above or below the simulated delay pass,
   10.5% are caught. For each cell with
   RESET_B or SET_B, one race (seeded pick) is re-simulated at every point of
   its recovery/removal table, just past and just short of each value: past
   recovery Y completes its move, short of it it does not; past removal Y stays
   put, short of it it moves. With the silicon's boundary scanned to under
   0.03 ps, a recovery or removal value set just inside the check's margin
   on either side passes and one just past it is caught. For every race, at a seeded point between the
   tables' points, the re-searched recovery and removal are compared with
   what a tool interpolates: each lands within 10% or 5 ps, the larger (the
   report holds the same figures; where one misses, the unmet list holds
   the row), and tables cut to their four corners (as the library had) miss
   that band. The
   `min_pulse_width` of each control, re-simulated at every control slew: a
   low pulse just over it leaves Y forced, one just under it does not in at
   least one case; a width just past the margin either way is caught, one
   just inside passes.
8a. Verilog: every control has `$recrem` against each data edge it races and
   `$width`, as the Liberty has them, and `if` paths whose conditions are the
   Liberty's `sdf_cond` (a model missing a `$recrem` is caught); a notifier
   toggled by the bench itself makes a held Y `x` (a model whose notifier row
   holds Y is caught); Icarus compiles every model with `-gspecify` and drops
   every one of its timing checks (one warning each, counted), so no timing
   violation reaches the notifier there (case `c-icarus-recrem`, a listed
   miss).
9. The router reaches every pin: OpenROAD's pin access on every cell in both
   row orientations at each of the 7 offsets of its origin against the Metal2
   tracks finds an access point for every pin, and OpenROAD's statistics
   count every instance and pin placed; `lm_c2_1` drawn without its input
   pins' via pads (pin A unreachable) is caught, and a `pin_access` that
   raises any other error, or a log without its statistics, is an error.
10. The block (`make block` in the test command): `lm_block` reaches
   `6_final` with 0 detailed-routing violations and holds every cell; the
   kit's DRC (full, `--no_density`) on the merged GDS reports 0 errors and its
   LVS (`--run_mode=deep`, against OpenROAD's `write_cdl` with the kit's and
   our CDL) matches; OpenSTA times a path through every C-element at all
   three corners, each reading the SPEF extracted with the kit's rules of
   the RC corner `flows/spec.toml` pairs with it (three different SPEFs,
   capacitance rising min < nom < max; slow and fast exchanged, and the nom
   SPEF in the min one's place, are caught), and every loop its levelizer
   lists passes a latch enable that the SDC cuts (the loop report is read
   line by line between markers: one loop of kit gates, the issues' case
   `c-sta-one-loop`, fails, and a line it cannot read is an error); the
   routed netlist with typical SDF passes the block's test bench (Icarus,
   our models and the kit's; Icarus skips the SDF's 24 `TIMINGCHECK`
   entries, the recovery, removal and width of each latch's control, which
   OpenSTA's reset checks below cover). The README's two reset recipes,
   run as printed (`flows/block/reset_checks.sdc`, `reset_pulse.sdc`),
   report a met recovery, removal and pulse-width check at every RESET_B and
   SET_B of the routed block, of a small design with one reset in a
   submodule, and of a design of 1001 reset pins; each pin is read from
   OpenSTA's report path by path, and a path it cannot read is an error.
   The recipe with its count one short leaves out one pin of each check,
   and the recipe as it once was printed (the issues' case `c-reset-recipe`)
   reports one recovery and one removal for the block's 21 RESET_B pins;
   both are caught. The reset released 4.9 ns late violates every recovery,
   a 20 ps reset pulse every pulse width. Damaged copies caught: a pin label
   moved inside `lm_c2r_1` in the merged GDS (LVS), the A and P nets of the
   routed `lm_c2p_1` exchanged (test bench).
11. The adders (issue 6, `tests/test_adder.py`): `lm_sbfa` and `lm_dbfa`
   match the paper's equations (1)-(10) on every valid input and keep their
   sums until the carry-in returns to the spacer; `lm_adder8` passes the
   1000-word test bench on our models and with the kit-only loop, and
   `lm_adder32` on 200 words; each of the 12 C-elements of the RTL replaced by
   an AND or an OR (24 mutants) fails the whole bench and also its 1000-word
   part alone; `lm_adder8` routes with 0 violations both ways, both routed
   netlists pass the bench with SDF, a routed C-element made an AND fails it;
   OpenSTA finds no loop in ours and a path through `lm_c2_1`, and reports
   the loops it broke in the kit-only one; the report is regenerated.
12. The bench itself: the kit's `sg13g2_inv_1`, extracted and characterised the
   same way, lands within 10% of the kit's Liberty on every point compared (7
   slews x the 6 loads from 23.4 fF up, at typical and slow); a bench with plain
   linear ramps misses by up to 17% and is caught. On `sg13g2_inv_1`,
   `sg13g2_nand2_1` and the latch `sg13g2_dlhq_1`: input capacitance within
   10% of the kit's (Magic's extraction), internal energy per cycle within 15%
   (mean over the grid and worst point to 0.108 pF, the kit's schematic
   netlist) and leakage within 15% (both netlists); capacitance seen through
   20x the drivers' resistance (the old bench's charge integral) and the
   energy of Magic's extraction (its output wiring, which the kit leaves out)
   miss and are caught.
13. Vectorless power: without the recipe OpenSTA gives the C-elements' outputs
   no activity (no switching power, and the inverters they drive leakage
   only); with `flows/power/lm_activity.tcl` the 2-input C-element's output
   gets dA.dB/(dA+dB) and everything downstream switches.
14. The list of figures not yet met (`unmet.toml`, `docs/unmet.md`): every
   row's value is its source report's and still misses its target (a row that
   disagrees, one whose source meets its target and one whose source is gone
   are caught); every cell, flow and fault an issue asks for that is not built
   is a row, and a row whose cell, flow or catching test exists is caught;
   nothing in the suite is skipped, expected to fail or deselected (a skip is
   found).
15. The Liberty audit (`docs/audit.md`, `tests/test_audit.py`): every cell at
   every corner, a seeded sample of every entry type re-simulated by a bench
   written apart from the characteriser (real kit inverters driving the pins,
   states reached by walking the inputs, its own Liberty reader and waveform
   measurements), each within its band: delay and transition 10% or 3 ps,
   energy 15%, capacitance 10%, leakage 20%, recovery, removal and pulse width
   10% or 5 ps; each arc's sense and type as simulated. The same bench on the
   kit's own cells against the kit's Liberty, and on the figures of
   `reports/characterisation.md`. A table of each entry type times 2 and times
   0.5, rise and fall exchanged, the unateness exchanged, a range's ends
   exchanged, the clear arc from its fastest state, a removal group deleted and
   the clear arc made combinational are each caught and named. An entry
   outside its band is listed in `reports/audit.md` and its family is a row of
   the list of figures not yet met.
16. One spec (`flows/spec.toml`, `docs/spec.md`, `tests/test_spec.py`): every
   SDC and recipe under `flows/` (clocks, waveforms, I/O delays, disabled
   arcs, every other command, the defaults a user may override), every
   `config.mk` in each of its cases, the OpenSTA and OpenROAD scripts of
   `link_muller/flows/` at each corner (Liberty, SPEF of the paired RC
   corner, SDC, extraction rules, no constraint or derate of their own) and
   every committed Liberty's header and pin limits say what the spec says;
   the spec's limits are the kit's own (header, `sg13g2_inv_k`) at all six
   corners and its RC rules are the kit's files where they lie. A copy of
   each with one value changed by its smallest step is caught.
17. Worst, least and greatest values (`docs/extremes.md`,
   `tests/test_extremes.py`, `tests/test_audit_extremes.py`): every place
   that takes one value from several for the Liberty (a clear arc's worst
   state, `min_pulse_width`, `*_capacitance_range`), a report or a check is
   called with two unequal inputs in both orders; min and max exchanged at
   any of them fails.
18. Planted faults (`tests/faults/`, `tests/planted.py`,
   `tests/test_planted.py`): where a test shows that a check can fail by
   planting a bug (plain linear ramps and a 20x weaker capacitance driver in
   the bench, item 12; constraint tables read at their four corners, item 8;
   cells drawn without input via pads, item 9; one step's Y flipped at one
   corner, item 7), the bug is a patch whose
   first line says it is a deliberate test bug, applied to a scratch copy of
   `link_muller/` and run there in a fresh Python. The product carries no
   switch for any of them; a patch that no longer applies exactly, or
   lacks its header, fails.

## Characterisation

Our own ngspice harness (`link_muller/characterisation/`), because no packaged
characteriser handles a C-element. On the Magic-extracted netlist, with
`cornerMOSlv.lib`, at the kit's six Liberty corners, on the kit's axes:

- Delay (50%), output transition (20-80%) and the energy drawn from VDD, for
  each arc on the kit's 7x7 slew/load axes, the load axis of the kit's
  inverter of the cell's drive. Each run starts from the DC operating point
  with Y held at the value the arc starts from (`.ic`; a state-holding cell
  has two, and the run checks Y is there), then moves the related input.
  Input edges have the shape of a kit inverter's output (measured at run
  time), scaled to each slew; linear ramps missed the kit by up to 19%. The
  time step is left to ngspice's error control (gear, trtol=1): within 0.5%
  on delay and 1.2% on energy of a 1 ps fixed-step reference. A data arc is
  run in the first state that reaches it; the forcing edge of RESET_B/SET_B
  (`clear`/`preset`) in every state of the data inputs from which it moves
  Y, each table point the worst of them (delay, transition and VDD energy).
- Internal energy: over a cycle of Y (one rise, one fall) the cell
  dissipates the VDD energy of both less C*V^2 of the load; that is split
  evenly between the rise and fall tables (each arc keeping its difference
  from the mean of its edge), so no table goes negative where the supply gets
  charge back on a falling output. Input edges that leave Y alone carry their
  own internal power on the input pin, under a `when` for the held state,
  measured after one unmeasured rise and fall of the pin (the first edges
  after the DC start charge floating stack nodes once).
- Input capacitance by delay matching: the pin driven by a step through a
  resistor R reaches 50% at t50; its capacitance is the capacitor that would
  do the same, t50 / (R ln 2), with R the effective resistance of the kit's
  inverters of drive 1, 2, 4 and 8 (from the kit's Liberty), at three loads,
  averaged, in the state of the pin's arc for that edge. A run stops once the
  pin is well past its crossing. The pin is measured
  the same way in every state where its edge leaves Y alone: the Liberty's
  `rise/fall_capacitance_range` spans the arc's state and all of these; an
  edge that never moves Y (P falling in `lm_c2p_1`) gets the mean over its
  states where Y holds as its `*_capacitance`. The
  old charge integral (the pin's whole charge, Miller included) gave 4.16 fF
  on `sg13g2_inv_1` against the kit's 2.92.
- Leakage: the power that VDD and the inputs together deliver (an input
  held high feeds its nmos gates' tunnelling current, as the kit counts it)
  in each stable state, 10-20 ns after a DC start with Y held (every stack
  node is then at its DC level).
- Recovery and removal (`race.py`). Released while the data inputs ask for
  the other value (A=B=1 under RESET_B, A=B=0 under SET_B), a control lets Y
  move; a data edge that withdraws the request (A or B falling, resp.
  rising) races the release. The races come from the cell's next-state
  function; for each, the bench searches the offset between the two 50%
  points inside one ngspice process (regula falsi with the Illinois rule, to
  2 ps, started in a narrow bracket that the table's earlier points predict
  and moved, twice as far each run and at last to the full range, where it
  misses):
  recovery is the smallest offset at which Y crosses 50% no later than 1.1x
  its unraced delay and ends at the new value; removal is the largest at
  which Y moves less than 10% of VDD (negated, as Liberty's removal counts
  from the data edge to the release). Written as `recovery_falling`/
  `removal_falling` (RESET_B against A and B falling) and `*_rising` (SET_B
  against A and B rising) on the control pin, at a 23.4 fF load, 5x6 on
  the kit's constraint axis (`CONSTRAINT_4x4`) with points added between its
  first two, where the set cells' tables bend (a straight line there missed
  them by up to 18 ps): 0.15 ns on the control's slew, 0.1 and 0.27 ns on
  the data edge's (`race.CONTROL_EXTRA`, `DATA_EXTRA`). For `lm_c2r_1` at typical
  (18.6 ps edges) the data must fall some 200 ps after RESET_B's release for
  Y to rise, and at most some 150 ps after it for Y to stay low: the
  C-element takes time to turn round, and a data edge inside that window
  leaves Y late or half way.
- Minimum pulse width of each control (`min_pulse_width`, per control slew
  on the same control axis):
  from each held state the control overrides, the narrowest low pulse (50% to
  50%, shaped edges; the narrowest ones stop short of the rail) after which Y
  keeps the forced value.

All points of a table run in one ngspice process, and so do all the
capacitances of a cell at a corner, and all its passive edges (the held
state moves between runs by a source that holds Y for the DC start, not by a
new deck: loading the kit's models takes 0.2 s, more than a short run);
tables, cells and corners run in parallel, longest first. The Liberty models the C-element with a
`statetable` and an internal node `IQ`, `Y` carrying `state_function : "IQ"`,
as the kit does for `sg13g2_lgcp_1`; control arcs carry `when` and
`sdf_cond`. `make bench` measures the whole build's characterisation (every
cell at every corner) in core-seconds per table point (`reports/bench.md`;
the target of 0.05 is in the unmet list while it is not met). The machine's
speed moves from day to day (the same build has taken 1.6x as long), so
compare figures of one day.

`reports/characterisation.md` (regenerated by `make report`) sets every cell
beside its kit-only twin: the same behaviour written as `assign Y = ...` with Y
on both sides, mapped by Yosys onto kit gates (a combinational loop, e.g.
nand2 + o21ai + nand2 for the 2-input C-element, 23.6 um2), each kit cell
extracted from the kit's GDS and the loop simulated by the same bench. At
typical (96.6 ps, 10 fF), our cells take 0.61-1.00 of the twin's area,
0.71-1.06 of its energy per transition and 0.53-0.91 of its leakage, and are
1.04-1.48x its delay (mean of rise and fall; the reset cells, whose reset now
cuts the feedback branch too, are the slowest): the figures are as measured, in the
report's library table.

Extraction is Magic's (`ext2spice cthresh 0`: devices and parasitic
capacitance, no resistance). Magic lists devices and capacitors in an order
that changes between runs, which moved the last digit of some delays; the
netlist is sorted before use so the Liberty regenerates byte for byte.

## Pictures

`make png` draws every cell from the build with `klayout -zz` (KLayout's
`LayoutView`, the kit's `sg13g2.lyp` colours) into `build/lib/png/<cell>.png`,
e.g. `build/lib/png/lm_c2_1.png`. They are generated, not committed.

## The block

`flows/block/lm_block.v` is a 3-bit dual-rail, 4-phase Muller pipeline of four
half-buffer stages (latches `lm_c2r_1`, the output stage `lm_c2r_2`, stage 2
starting full with a token made of `lm_c2s_1`/`lm_c2s_2`), completion by
`lm_c3_1`, `lm_c3_2` and a 2-input decomposition (`lm_c2_1`, `lm_c2_2`), and
four flags on the output's completion through the asymmetric cells, with kit
ORs, inverters and buffers around them. Its test bench
(`tests/cases/lm_block_tb.v`) sends 200 random tokens with random skew and
order, checks them in order after the initial token, dual-rail exclusion and
every flag rule. `make block` writes `reports/block.md` (cell counts, area,
DRC, LVS, the worst path through each C-element at each corner).

## The adders

`flows/adder/lm_adder.v` holds the dual-rail early-output full adders of the
reference paper (section 3): `lm_sbfa` from equations (1)-(4) (four AO22,
four `lm_c2_1`, two ORs: CG1/CG2 tell equal from different operands, the carry
is early when they agree, each sum product waits for the carry-in in a
C-element), `lm_dbfa` from (5)-(10) (bit 0 as an SBFA; bit 1's sum on the
internal carry; the carry-out flattened to `(A11B11 + D1.A01B01) + (D1.D0).CIN`
so that the carry-in passes one AO21, the paper's critical gate), and ripple
adders of 2 SBFAs and 3 (`lm_adder8`) or 15 (`lm_adder32`) DBFAs. The paper's
figures 4 and 7 are not in the text we have; the gates are derived from the
equations and checked against them exhaustively. Gates other than the
C-elements are kit cells instantiated by name, so that synthesis keeps each
product in one positive gate. The kit-only build reads `flows/adder/lm_c2_kit.v`,
which defines `lm_c2_1` as `assign Y = A & B | Y & (A | B)`: same RTL, same
`config.mk` (`LM_VARIANT=ours|kit`), same die and SDC.

The test bench (`tests/cases/lm_adder_tb.v`) drives random words with a spacer
between every two, input rails in a random order with random gaps (one word in
four with the carry-in first; one spacer in three from the top bit down with
the carry-in last), and checks sum and carry against integer addition, rail
exclusion, monotonic outputs (one rise per word, one fall per spacer, each in
its own phase), the return to the spacer, and that no sum returns to the spacer
while every input below it is still valid (its carry is then still valid, and
its C-elements wait for it). It prints the forward and spacer latencies.

For gate-level simulation the routed design's flattened instance names
(`rca.d[0].fa.sum0.c_d0`) are renamed to plain identifiers in OpenROAD and its
parasitics extracted again at typ's RC corner (`flows/spec.toml`), in `build/` only:
Icarus's `$sdf_annotate` cannot find escaped names, and OpenSTA's `read_vcd`
must find the simulation's instances in the netlist it times.

## Figures not yet met

`unmet.toml` is the one list of every figure that a target sets and the
library does not yet reach: its name, the target, the value now, the command
that measures it, the report that command writes (the row's source, and the
pattern that finds the figure there) and where the target comes from. It also
holds every cell, flow and fault an issue asks for that is not built or caught
yet, so it is empty only when all are: a cell row is measured by the library's
own cell list, a flow row by its `flows/<flow>/config.mk`, a fault row by the
test that will catch it, and a figure of a cell not built yet waits (value
`-`) until the cell exists (`docs/unmet.md`). The value is read, not typed:
`make test` fails when a row disagrees with its source, when the source meets
the target or the cell, flow or test exists and the row is still there, and
when a row names none of these. A figure that is met leaves the list in the
change that meets it; a new target that is not met enters it. `.ci/run` prints
the list after every test run (`make unmet`).

## Not in the library yet

The mutex `lm_mutex_1`, the 4-phase latch controllers `lm_lctl_s_1`,
`lm_lctl_sd_1` and `lm_lctl_fd_1` with a routed FIFO each, and the drive
ladder (`_4` of `lm_c2`, `lm_c2r`, `lm_c2s`, `lm_c3`; `_2` of `lm_c2p`,
`lm_c2m`, `lm_c3p`, `lm_c3m`). Each is a row of `make unmet` until it is
built.
