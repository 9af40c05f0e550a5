# celab_arbstage_1 — how the staff reference is drawn (staff notes; the assignment is README.md)

## What the cell does

One stage of an arbiter PUF: two signals race through a chain of these
stages, and each stage's challenge bit `C` either passes them straight or
swaps them.

| C | XA | XB | |
|---|---|---|---|
| 0 | A | B | straight |
| 1 | B | A | crossed |

Both outputs are non-inverting. Chain stages `XA -> A`, `XB -> B`; an arbiter
(e.g. `celab_arbiter_1`) at the end decides which edge came first. The PUF
response comes from the *difference* between the two path delays, so what
matters in this cell is that the two paths are matched, not how fast they
are.

| pin | direction | meaning |
|---|---|---|
| `A` | input | first race input (previous stage's `XA`) |
| `B` | input | second race input (previous stage's `XB`) |
| `C` | input | challenge bit, static during a race |
| `XA` | output | first output: A when C = 0, B when C = 1 |
| `XB` | output | second output: B when C = 0, A when C = 1 |
| `VDD`, `VSS` | inout | rails (template) |

**Pin names.** The kit names a non-inverting output `X` (`sg13g2_mux2_1`,
`and2`, ...) and marks an inverted one with `_N` (`Q`/`Q_N` in the flops);
it has no cell with two non-inverting outputs to copy. `XA`/`XB` keep the
kit's `X` and add the name of the input that each output passes straight
(C = 0), so `A -> XA` and `B -> XB` read as the two straight lanes. Do not
use `X`/`X_N`: neither output is inverted.

## Circuit (reference `celab_arbstage_1.cdl`)

24 transistors, all the template's x1 sizes (PMOS W = 1.12 um, NMOS
W = 0.74 um, L = 0.13 um):

- `CN = !C`: one inverter drawn as two fingers, one on each side of the
  centre line (MPC0/MPC1, MNC0/MNC1).
- mux A: AOI22 `ZA = !(A & CN | B & C)`, then inverter `XA = !ZA`.
- mux B: AOI22 `ZB = !(B & CN | A & C)`, then inverter `XB = !ZB`.

An AOI22 keeps every gate column one signal (the NMOS and PMOS of a column
share the gate), so no column has to be split into a `C` half and a `CN`
half; the output inverter makes each mux non-inverting. (With inverting
muxes and no output inverter, a chain with an even number of stages would
also work: an arbiter PUF only needs the two lanes to match.)

Series stack order, as drawn and as written in the CDL (KLayout LVS does not
swap series transistors, so the CDL must say the same):

- NMOS, per mux: `VSS -CN- n1 -D0- Z` and `VSS -C- n2 -D1- Z` (select next
  to VSS, data input next to Z), with D0/D1 = A/B in mux A and B/A in mux B.
- PMOS, per mux: `(D0 || CN)` from VDD to `m`, `(D1 || C)` from `m` to Z.

## Layout (19 sites, 9.12 × 3.78 um)

The cell is **mirror-symmetric about its vertical centre line**:

    | invA | muxA: CN A B C | C-inverter | muxB: C A B CN | invB |
      XA                          CN                          XB

mux B is the mirror image of mux A with the data inputs exchanged. Hence, for
either challenge, the two racing paths are mirror images of each other:

- C = 0: `A -> XA` (mux A, its D0 column, select CN) and `B -> XB` (mux B,
  its D0 column, select CN) — same devices, same wires, mirrored.
- C = 1: `B -> XA` (mux A, D1 column, select C) and `A -> XB` (mux B, D1
  column, select C) — likewise.

Each input drives the same gates in both muxes (one D0 gate pair and one D1
gate pair), so `A` and `B` present the same load to the previous stage.

Rows (per mux):

    NMOS  VSS -CN- n1 -D0- Z -D1- n2 -C- VSS
    PMOS  m -CN- VDD -D0- m -D1- Z -C- m          m: three columns joined in Metal2

The PMOS Activ is broken (Act.b) between each mux's end `m` column and the
neighbouring VDD columns (output inverter, C inverter), and the NMOS Activ
is broken at the same places (0.21 um), each side with its own `VSS`
contact column to the rail.

Devices: all 24 transistors are the kit's device generators, one
`sg13g2::sg13_lv_nmos` and one `sg13g2::sg13_lv_pmos` per gate column
(`nf 1`, `viasrc/viadrn/viagate 0`, `topc 0 botc 0`, `doports 0`), placed by
`celab::util::place` with their Activ a contact and its spaces left of the
gate (mirrored on the right half). Neighbouring gates one contact apart
share that contact column: their two devices' end contacts coincide (gate
pitch 0.51 um: the `Z` column, the centre `CN` column) or overlap by
0.02 um (pitch 0.53 um, where a gate pad needs the room: the `n1`/VDD and
`n2`/`Z` columns) and merge into one diffusion and one contact column. The
series nodes `n1` and `n2`, uncontacted in the painted layout, carry a
contact (not wired). Both rows are drawn with `diffcov` for contacts two
cuts tall, centred (`T(cont_2cut_h)` = 0.50 um: NMOS y 0.71..1.21, PMOS
y 2.37..2.87), clear of the pad row and the `Z` strap row of the band.

Wiring:

- One row of poly contacts between the device rows, one Metal1 strap row
  above it (carries `Z` from the mux to its output inverter gate).
- `C`: the four `C` gate columns in the middle (mux A, both inverter fingers,
  mux B) are joined by one GatPoly strap along the contact row; the `C` pin
  is a Metal1 pad on that strap (left of the centre; a second pad on the
  right keeps the drawing symmetric). `CN` is the centre column, Metal1
  straight across the band.
- `A` rises from its pads to a Metal2 track over the PMOS row; `B` and `CN`
  drop to Metal2 tracks over the NMOS row. With the data inputs exchanged in
  the mirror half, the A and B tracks would cross if they were on the same
  side; one above and one below the contact row they do not.
- **Both the A and the B track span the same x range** (from the outer data
  pad on one side to its mirror): a track drawn only between its own pads
  would pass over ZA's column but not ZB's, and the two muxes would see
  different coupling to their inputs (measured below).
- Pins on Metal1: `A` on mux A's D0 pad, `B` on mux B's D0 pad (mirror
  positions), `XA`, `XB` the outer output columns (mirror positions).

What is not symmetric: the `C` pin pad is on the left (C is static during a
race, so this only shifts when a new challenge settles), and the A track
lies over the PMOS row while the B track lies over the NMOS row; both cross
both muxes the same way, so each mux sees the same A and B coupling.

## Path matching, measured

`bench/celab_arbstage_1_paths.sp` (ngspice, typ corner, the Magic extraction
with coupling capacitance `build/ext/celab_arbstage_1/celab_arbstage_1_pex.spice`,
A and B switched together, 0.3294 ns input ramp, 10 fF on each output; run
from a folder holding a copy of the kit's `.spiceinit`, `PDK=ihp-sg13g2`):

| C | path | rise ps | fall ps | path | rise ps | fall ps |
|---|---|---|---|---|---|---|
| 0 | A -> XA | 210.19 | 208.14 | B -> XB | 210.14 | 208.09 |
| 1 | B -> XA | 180.25 | 182.11 | A -> XB | 180.21 | 182.06 |

(generator-built layout; the painted one gave 209.13 / 206.38, 209.08 /
206.32, 178.96 / 180.20, 178.91 / 180.15.) The two lanes differ by
0.04-0.05 ps (0.03 %) for either challenge. With the
A track drawn only between the A pads (and B likewise) the same bench gave,
on the painted layout,
A -> XA 209.05 / 206.27 ps against B -> XB 207.67 / 204.54 ps: a 1.4-1.7 ps
built-in bias, removed by making both tracks the same length. (The straight
and crossed cases differ from each other by ~30 ps; that does not bias the
race, since both lanes take the same kind of path for a given C.)

The bench names the cell's ports in the order Magic's `ext2spice` writes
them (`XA A C XB B VDD VSS`); check the `.subckt` line if you change the
pins.

## Template reminder

- Width a whole number of 0.48 um sites; height 3.78 um; boundary on 189/4.
- `celab::util::begin` draws rails, NWell and ties; `finish` adds the pSD
  strips. Do not draw these yourself.
- Every number in the draw proc comes from `tech/celab.tcl`. The left half is
  computed from contact, spacing and enclosure rules; the draw proc stops
  with an error if it needs more than the declared sites, then centres the
  drawing and draws each half through a mirror helper (`R`, `X`), so the
  symmetry is by construction.

## What the grader checks

1. `tclsh bin/celab build celab_arbstage_1` draws the cell.
2. `tclsh bin/celab drc celab_arbstage_1`: kit KLayout DRC, 0 violations.
3. `tclsh bin/celab lvs celab_arbstage_1`: KLayout LVS against your CDL and
   Magic extraction + netgen; both must match. (Checked: a CDL with the
   data inputs of mux B's NMOS stacks swapped fails KLayout LVS.)
4. `tclsh bin/celab check celab_arbstage_1`: template.
5. Abutment with kit cells in four orientations (`checks/abut.py`).
6. `tclsh bin/celab sim celab_arbstage_1`: extracted netlist against the
   Verilog model `celab_arbstage_1.v`.
7. Path matching: the bench above, lanes within 1 % of each other.
8. Area: **target ≤ 20 sites** (two `sg13g2_mux2_1` = 20 sites, 36.29 um²).

## Measured status (this layout, 19 sites; generator-built)

| check | command | result |
|---|---|---|
| sites | `bin/celab check celab_arbstage_1` | 19 (34.47 um²) |
| kit DRC | `bin/celab drc celab_arbstage_1` | `DRC celab_arbstage_1 0` |
| LVS | `bin/celab lvs celab_arbstage_1` | `klayout=match netgen=match` |
| template | `bin/celab check celab_arbstage_1` | `CHECK celab_arbstage_1 19 pass` |
| function | `bin/celab sim celab_arbstage_1` | pass: 8 vectors, 24 single-input transitions, typ and slow |
| Magic DRC, `drc(full)` | `drc check`; `drc listall why` on build/gds/celab_arbstage_1.gds | no errors |
| grade (DRC alone and in the abutment array, both LVS, template, sim, area) | `bin/celab grade celab_arbstage_1 cells/celab_arbstage_1/celab_arbstage_1.tcl`, and a copy graded from /tmp/x/celab_arbstage_1/copy.tcl | `pass sites=19 ref=19` both |
| broken cases | `bin/celab grade-all celab_arbstage_1 tests/cases/celab_arbstage_1` | every case fails (or passes) as its `.expect` says |
| worst delay, typ (table index [3][3]: 0.3294 ns slew, 0.0648 pF) | `bin/celab lib`, `cell_rise`/`cell_fall` | C->XB fall 0.4055 ns (painted layout: C->XB fall 0.4034 ns) |

`bin/celab compare` is not set up for this cell: it maps every lab pin to a
pin of one kit cell, and no kit cell has two outputs of this kind.

Files: `celab_arbstage_1.tcl` (generator), `celab_arbstage_1.cdl`
(reference schematic), `celab_arbstage_1.v` (Verilog model, kit style),
`bench/celab_arbstage_1_paths.sp` (path-matching bench).

Picture: `build/png/celab_arbstage_1.png` (build output, not committed), made with
`python3 checks/png.py build/gds/celab_arbstage_1.gds celab_arbstage_1 build/png/celab_arbstage_1.png 1200`.

## Metal2 kept: no Metal1-only wiring found within 19 sites

Issue 11 asks for the wiring on Metal1 (the horizontal Metal2 tracks block
the router's vertical Metal2). That was not found within 19 sites, and no
Metal1-only version was built, so its site count is **not measured**. What
stands in the way:

- Four nets cross other wiring in each mux: `A` and `B` each reach one gate
  in both muxes (mirror positions, the full width of the cell), `CN` reaches
  the `CN` gate of both muxes from the centre column, and the PMOS node `m`
  joins three columns (left end, middle, right end of the mux) across the
  PMOS `VDD` column and the PMOS `Z` column.
- In the band the `Z` path (NMOS `Z` column, PMOS `Z` column, inverter gate
  pad) runs from one device row to the other inside every mux, so a Metal1
  track along the band that spans a mux crosses it; above the PMOS contacts
  every `VDD` column (inverter, `D0`/`CN` pair, `C` inverter) runs up to the
  rail, below the NMOS contacts every `VSS` column runs down, so the strips
  beside the rails are cut inside each mux too.
- `A` and `B` both span both muxes, in opposite order (`D0` of one mux is
  `D1` of the other), so on one layer they also cross each other; the
  painted layout already had them on two Metal2 tracks for that reason.

The same crossing argument as in `celab_shield_1/reference.md`, with four
such nets per mux instead of two; a paper analysis, not an exhaustive search.

Issue 11, branch i11m1 (measured on the two other cells, not on this one):
`celab_shield_1` became GatPoly and Metal1 only in 8 sites by taking its two
long nets out of the band on GatPoly runners, one under the NMOS row and one
over the PMOS row, at the price of narrower devices under them (NMOS
0.73 um for NW.d, the one PMOS under the upper runner 1.01 um for the
N-tap's Gat.d; worst typ delay 0.536 ns against 0.535). The same
two runners could carry `A` and `B` here (on different layers they may
cross), but in this layout's gate orders `CN` (centre to both outer `CN`
gates) and each mux's `m` (three PMOS columns across a `VDD` column and the
`Z` path) would still have no crossing-free path (paper analysis), and every
NMOS under the lower runner and every PMOS under the
upper one would have to narrow as well. No Metal1-only version of this cell
was drawn, so its site count and delay are still not measured.
