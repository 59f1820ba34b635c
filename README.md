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
| `make` | `build/lib/gds/<cell>.gds`, `build/lib/cdl/<cell>.cdl`, `build/lib/link_muller.{gds,cdl}` | 10 s the first time (venv), then 0.1 s |
| `make test` | checks, one line per cell and check with result and time; run folders in `build/test/` | 40 s / 75 s |
| `make png` | `build/lib/png/<cell>.png`, a picture of each cell's layout | 2 s |
| `make list` | the cell names | |
| `make clean` | removes `build/` | |

`make test` runs on `nproc` workers.

## Cells

| cell | function | size | transistors |
|---|---|---|---|
| `lm_c2_1` | 2-input C-element: Y rises when A=B=1, falls when A=B=0, holds otherwise | 8 sites, 3.84 x 3.78 um = 14.52 um2 | 12 |

`lm_c2_1` is the static 12-transistor form: an inverting majority gate
`X = !(A·B + (A+B)·Y)` (5 nmos + 5 pmos) and an output inverter `Y = !X` that
also gates the feedback pair. Widths: majority nmos 0.50 um, pmos 0.84 um;
inverter nmos 0.66 um, pmos 1.04 um; L = 0.13 um. For comparison, the gate loop
that Yosys builds from the kit (nand2 + o21ai + nand2) is 23.6 um2.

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

The row follows the kit's architecture: boundary on prBoundary 189/4 at
(0,0)-(W,3.78), VSS and VDD Metal1 rails centred on y=0 and y=3.78, full-width
substrate tie (Activ + pSD) and NWell tie (Activ in NWell), NWell from 1.75 um
up, no nSD, pins on Metal1 pin (8/2) with labels on 8/25.

## What `make test` checks

1. Every cell rebuilds from source; the whole library in under 5 s; bad input
   (unknown cell, impossible transistor size, missing kit) is a one-line error
   and leaves no view behind.
2. The kit's DRC (full rules, `--no_density`) reports 0 errors on each cell alone
   and on an abutment array: each cell beside `sg13g2_inv_1`, itself, its
   left-right mirror and `sg13g2_nand2_1`, in two rows, the second mirrored in Y
   sharing the VSS rail.
3. The kit's LVS matches each cell against its CDL.
4. XOR of Activ, GatPoly and Metal1 against every cell of `sg13g2_stdcell.gds`,
   as drawn and mirrored, finds no cell equal to a kit cell.
5. Damaged copies, each caught: a Metal1 spacing cut below M1.b and a GatPoly
   spacing cut below Gat.b (DRC); the only contact of node X removed and the
   strap of the feedback stack's inner node cut (LVS); Activ stretched to the
   cell edge, clean alone but caught in the abutment array; a kit cell renamed
   (and mirrored) caught by the XOR.

## Pictures

`make png` writes `build/lib/png/<cell>.png` from the built GDS, drawn by
KLayout's `LayoutView` with the kit's layer colours (`link_muller/render.py`).
