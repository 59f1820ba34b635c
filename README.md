# link-muller

Asynchronous standard cells for IHP SG13G2: Muller C-elements drawn by our own
generator (Python on `klayout.db`) in the kit's 3.78 um rows, so they abut the
kit's `sg13g2_stdcell` cells and route beside them.

## Quick start (a fresh `chip` machine)

```sh
make        # build the library: every cell's GDS and CDL in build/lib/
make test   # run every check (DRC, LVS, XOR against the kit, abutment, damaged copies)
```

The kit is taken from `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`). `make`
creates a virtual environment in `build/venv` from `requirements.txt`
(KLayout's Python module, pytest, pytest-xdist); nothing else is installed.

## Targets

| target | makes | time (8 cores / 2 cores) |
|---|---|---|
| `make` | every cell and view in `build/lib/`: `gds/<cell>.gds`, `cdl/<cell>.cdl`, `link_muller.{gds,cdl,lef,v}`, `link_muller_blackbox.v`, `link_muller_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib` | 4.1 min / 17.3 min (layout and CDL of all cells: under 1 s; the rest is characterisation: 12 cells x 3 corners, and recovery/removal races) |
| `make test` | every check (219), one line per cell and check with result and time; run folders in `build/test/` | 11.9 min / 34.5 min (2 cores: a clean clone under `taskset -c 0,1`) |
| `make library` | copies the built LEF, Liberty and Verilog into `library/` (committed; `make test` fails if they are stale) | as `make` |
| `make report` | `reports/characterisation.md`: every cell beside its kit-only twin, drive, and the bench's calibration | 1 min |
| `make vectors` | `tests/cases/<cell>.vec`, the input sequences of the extracted-vs-model check | 1 s |
| `make block` | `reports/block.md`: `lm_block` (every cell, `flows/block/`) through ORFS in `build/block/`, then the kit's DRC and LVS on the merged GDS, OpenSTA at three corners, the block's test bench on the routed netlist with SDF | 3.2 min / 5.5 min after `make` |
| `make adder` | `reports/adder.md`: the dual-rail adder proof (`flows/adder/`): the SBFA and DBFA against the paper's equations and `lm_adder8` on 1000 words in Icarus, then `lm_adder8` through ORFS twice (ours, kit only) in `build/adder8/`, each routed netlist on the same test bench with SDF, OpenSTA, power from the simulation's activity | 2.4 min / 4.5 min after `make` |
| `make adder32` | `reports/adder32.md`: the same for `lm_adder32` (2 SBFAs + 15 DBFAs, the paper's Adder15); not part of `make test` (two 32-bit flows would take CI's 2-core budget) | 4.5 min on 8 cores after `make` |
| `make png` | `build/lib/png/<cell>.png`, a picture of each cell's layout (KLayout `LayoutView`, the kit's colours) | 2 s after `make` |
| `make list` | the cell names | |
| `make clean` | removes `build/` | |

`make` and `make test` run on `nproc` parallel jobs. Tools used where the
machine has them: KLayout (DRC, LVS, layout), Magic (extraction), ngspice 45,
Icarus Verilog, Yosys, OpenSTA, OpenROAD.

## Using the library

The committed views in `library/` are what a design needs:
`link_muller.lef` (read after the kit's `sg13g2_tech.lef` and
`sg13g2_stdcell.lef`), `link_muller_<corner>.lib` (OpenSTA, OpenROAD, Yosys
`read_liberty -lib`), `link_muller.v` (simulation models: UDPs with a hold
state and `specify` paths, for Icarus) and `link_muller_blackbox.v` (for
Yosys, which reads no UDPs: instantiate the cells by name). The GDS comes from
`make` (`build/lib/link_muller.gds`).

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

## Cells

| cell | pins | Y rises when | Y falls when | otherwise | size | transistors |
|---|---|---|---|---|---|---|
| `lm_c2_1` | A B -> Y | A=B=1 | A=B=0 | holds | 8 sites, 14.52 um2 | 12 |
| `lm_c2_2` | A B -> Y | A=B=1 | A=B=0 | holds | 9 sites, 16.33 um2 | 14 |
| `lm_c2r_1` | A B RESET_B -> Y | A=B=1 while RESET_B=1 | A=B=0, or at once while RESET_B=0 | holds | 10 sites, 18.14 um2 | 14 |
| `lm_c2s_1` | A B SET_B -> Y | A=B=1, or at once while SET_B=0 | A=B=0 while SET_B=1 | holds | 9 sites, 16.33 um2 | 14 |
| `lm_c2r_2` | A B RESET_B -> Y | as `lm_c2r_1` | | | 11 sites, 19.96 um2 | 16 |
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
to the pmos: `lm_c3_1` has a two-finger output stage, `lm_c3_2` four.
The asymmetric 3-input cells have different n and p graphs: `lm_c3p_1` pulls X
down through A-B-P in series or Y in series with (A || B), and up through pA-pB
in series or pY in series with (pA || pB || pP); written with two branches from
X on both sides, one gate order (B A Y A B P) shares diffusion in both rows,
and X leaves the n row on T2 and the p row on T6 to meet on the inverter's
GatPoly. `lm_c3m_1` is its n/p dual (every track mirrored about the band).
RESET_B low pulls X up and cuts the A-B pull-down stack (the feedback branch is
off once Y=0); SET_B low acts on the output stage, a NAND2(X, SET_B); `lm_c2s_2` has two NAND
fingers whose SET_B gates sit side by side on one GatPoly strap, X reaching the
outer gate along T3 and Y joining its n and p drains over the last rail column. Both
dominate the data inputs, and when released with A and B disagreeing Y keeps
the forced value (the extracted-vs-model check walks through these cases). For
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

1. Every cell rebuilds from source; the whole library in under 5 s; bad input
   (unknown cell, impossible transistor size, missing kit, net names that
   differ only in case) is a one-line error
   and leaves no view behind.
2. The kit's DRC (full rules, `--no_density`) reports 0 errors on each cell alone
   and on an abutment array: each cell beside `sg13g2_inv_1`, itself, its
   left-right mirror and `sg13g2_nand2_1`, in two rows, the second mirrored in Y
   sharing the VSS rail.
3. The kit's LVS matches each cell against its CDL, and every schematic pin
   lands on the layout net of the same name (KLayout's comparer matches by
   topology, so a label on the wrong net would otherwise pass).
4. XOR of Activ, GatPoly and Metal1 against every cell of `sg13g2_stdcell.gds`,
   as drawn and mirrored, finds no cell equal to a kit cell.
5. Damaged copies, each caught: a Metal1 spacing cut below M1.b and a GatPoly
   spacing cut below Gat.b (DRC); the only contact of node X removed and the
   strap of the feedback stack's inner node cut, in every cell; the reset and
   set transistors removed (both drives); two inputs of each asymmetric cell
   swapped (A and P or M; B and P in `lm_c3p_1`) (LVS); Activ stretched to the
   cell edge, clean alone but caught in the abutment array; a kit cell renamed
   (and mirrored) caught by the XOR.
6. Views: the committed LEF and Liberty equal the regenerated ones; every LEF
   pin port is exactly the layout's Metal1 of its net (a pin moved in the LEF is
   caught); OpenROAD reads the LEF beside the kit's (a wrong SITE is caught);
   OpenSTA reads each corner's Liberty and reports exactly the arcs the cell's
   behaviour allows (a missing arc is caught); Yosys reads each Liberty.
7. Silicon against model: the extracted netlist (Magic, with parasitic
   capacitance) simulated in ngspice at typical and slow on the sequence in
   `tests/cases/<cell>.vec` (at least 200 single-input changes, every hold case)
   gives the same settled Y as the Verilog model in Icarus; the model with its
   hold state removed is caught.
8. One arc per cell, picked by a seeded draw, re-simulated from scratch at a
   table point off the first index, lands within 10% of the committed Liberty;
   the same with the Liberty delay halved is caught. For each cell with
   RESET_B or SET_B, one race (seeded pick) is re-simulated at every point of
   its recovery/removal table, just past and just short of each value: past
   recovery Y completes its move, short of it it does not; past removal Y stays
   put, short of it it moves. The same check with every recovery value 0.1 ns
   shorter is caught.
9. The router reaches every pin: OpenROAD's pin access on every cell in both
   row orientations at each of the 7 offsets of its origin against the Metal2
   tracks finds an access point for every pin; a Metal1 obstruction laid over
   pin A of `lm_c2_1` is caught.
10. The block (`make block` in the test command): `lm_block` reaches
   `6_final` with 0 detailed-routing violations and holds every cell; the
   kit's DRC (full, `--no_density`) on the merged GDS reports 0 errors and its
   LVS (`--run_mode=deep`, against OpenROAD's `write_cdl` with the kit's and
   our CDL) matches; OpenSTA times a path through every C-element at all
   three corners, and every loop its levelizer lists passes a latch enable
   that the SDC cuts; the routed netlist with typical SDF passes the block's
   test bench (Icarus, our models and the kit's). Damaged copies caught: a
   pin label moved inside `lm_c2r_1` in the merged GDS (LVS), the A and P nets
   of the routed `lm_c2p_1` exchanged (test bench).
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
   linear ramps misses by up to 17% and is caught.

## Characterisation

Our own ngspice harness (`link_muller/characterisation/`), because no packaged
characteriser handles a C-element: for each arc it walks the cell into the
state the arc needs (from a vector that forces the output, one input at a
time), then moves the related input and measures delay (50%), output slew
(20-80%), internal energy and input charge on the Magic-extracted netlist, on
the kit's 7x7 slew/load axes, at typical (1.20 V, 25 C), slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) with `cornerMOSlv.lib`. Input edges have the shape of
a kit inverter's output (measured at run time), scaled to each slew; linear
ramps missed the kit by up to 19%. All points of an arc run in one ngspice
process; arcs and corners run in parallel. The Liberty models the C-element
with a `statetable` and an internal node `IQ`, `Y` carrying
`state_function : "IQ"`, as the kit does for `sg13g2_lgcp_1`.

Recovery and removal (`link_muller/characterisation/race.py`). Released while
the data inputs ask for the other value (A=B=1 under RESET_B, A=B=0 under
SET_B), a control lets Y move; a data edge that withdraws the request (A or B
falling, resp. rising) races the release. The races come from the cell's
next-state function; for each, the bench bisects the offset between the two
50% points inside one ngspice process: recovery is the smallest offset at which
Y crosses 50% no later than 1.1x its unraced delay and ends at the new value;
removal is the largest at which Y moves less than 10% of VDD (negated, as
Liberty's removal counts from the data edge to the release). They are written
as `recovery_falling`/`removal_falling` (RESET_B against A and B falling) and
`*_rising` (SET_B against A and B rising) on the control pin, on the two ends
of the kit's constraint axis (18.6 ps and 2.51 ns), at a 23.4 fF load. For
`lm_c2r_1` at typical (18.6 ps edges) the data must fall at least 212 ps after
RESET_B's release for Y to rise, and at most 159 ps after it for Y to stay low:
the C-element takes time to turn round, and a data edge inside that window
leaves Y late or half way.

`reports/characterisation.md` (regenerated by `make report`) sets every cell
beside its kit-only twin: the same behaviour written as `assign Y = ...` with Y
on both sides, mapped by Yosys onto kit gates (a combinational loop, e.g.
nand2 + o21ai + nand2 for the 2-input C-element, 23.6 um2), each kit cell
extracted from the kit's GDS and the loop simulated by the same bench. At
typical (96.6 ps, 10 fF), our cells take 0.61-1.00 of the twin's area,
0.72-1.06 of its energy per transition and 0.51-0.95 of its leakage, and are
1.04-1.26x its delay (mean of rise and fall; the falling edge of `lm_c3_2`,
whose pmos row is short, is slower still): the figures are as measured, in the
report's library table. Leakage is read after holding each stable state for 2 us: series-stack
nodes settle through leakage, and 20 ns (the first setting) read currents of
the wrong sign.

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
parasitics extracted again with the platform's rules, in `build/` only:
Icarus's `$sdf_annotate` cannot find escaped names, and OpenSTA's `read_vcd`
must find the simulation's instances in the netlist it times.

## Not in the library yet

Mutexes and 4-phase handshake controllers (later issues). The Verilog models
carry path delays but no `$recovery`/`$removal` checks; the Liberty has them.
