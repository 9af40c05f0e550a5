# celab_shield_1 — how the staff reference is drawn (staff notes; the assignment is README.md)

## What the cell does

An active shield is a wire driven with a known signal over the area it
protects and brought back to the cell at its far end. This cell compares the
driven end (`A`) with the returned end (`B`):

    Y = !(A ^ B)        (A XNOR B)

| A | B | Y | meaning |
|---|---|---|---|
| 0 | 0 | 1 | shield intact |
| 0 | 1 | 0 | returned wire forced or shorted high |
| 1 | 0 | 0 | returned wire cut, forced or shorted low |
| 1 | 1 | 1 | shield intact |

Toggle `A` and watch `Y`: a healthy shield keeps `Y = 1` except for a short
dip while `B` lags `A` by the wire delay (filter or sample `Y` after that).
Logically the cell is the kit's `sg13g2_xnor2_1`.

| pin | direction | meaning |
|---|---|---|
| `A` | input | driven shield wire (near end) |
| `B` | input | returned shield wire (far end) |
| `Y` | output | 1 while A and B agree |
| `VDD`, `VSS` | inout | rails (template) |

## Circuit (reference `celab_shield_1.cdl`)

Ten transistors, all the template's x1 sizes (PMOS W = 1.12 um, NMOS
W = 0.74 um, L = 0.13 um: `T(pmos_w)`, `T(nmos_w)`, `T(gate_l)`):

- NAND2: `N1 = !(A & B)` (MP0, MP1 parallel; MN0, MN1 series).
- OAI21: `Y = !((A | B) & N1)` (MP2 on N1 in parallel with the series MP3/MP4
  on B and A; MN2 on N1 in series with the parallel MN3/MN4 on B and A).

Since `(A | B) & !(A & B)` is `A ^ B`, `Y` is the XNOR. The kit's
`sg13g2_xnor2_1` uses the same two stages (with other widths).

## Layout (8 sites, 3.84 × 3.78 um)

Gate columns, left to right: **A B N1 B A**:

    PMOS  VDD -A- N1 -B- VDD | VDD -N1- Y -B- P4 -A- VDD
    NMOS  VSS -A- N2 -B- N1  | Y   -N1- N3 -B- VSS -A- N3

The ten transistors are the kit's device generators, four devices placed by
`celab::util::place`: the NAND is one `sg13g2::sg13_lv_nmos` and one
`sg13g2::sg13_lv_pmos` with `nf 2`, the OAI one of each with `nf 3`, all
`conn_gates 0` (separate gates, shared diffusion), `viasrc/viadrn/viagate 0`,
`topc 0 botc 0`, `doports 0`. The generator spaces the fingers of a device
at one pitch (contact, gate, contact: 0.51 um) and contacts every column, so
`N2` and `P4` carry contacts (not wired) and the PMOS row is two Activs, the
NAND's and the OAI's, each ending in a `VDD` column (the painted layout had
one PMOS Activ with one `VDD` contact in a wide gap there). Both rows are
drawn with `diffcov` so that every contact spans two cuts,
`T(cont_2cut_h)` = 0.50 um, centred on its Activ (NMOS y 0.71..1.21, PMOS
y 2.37..2.87): the pad row and the `N1`/`Y` strap row of the band pass
between them.

The NMOS pull-down graph has four odd nodes (N1, VSS, N3, Y), so it cannot be
one unbroken Activ strip: it is broken once, between the N1 and Y columns
(0.23 um, `Act.b` 0.21).
`N1` and `Y` are both local (each is a short Metal1 path from a PMOS column
across the band to an NMOS column), which is why the N1 gate sits in the
middle.

Series stack order, as drawn and as written in the CDL:

- NAND NMOS: `VSS -A- N2 -B- N1` (A next to VSS, B next to N1).
- OAI NMOS: `Y -N1- N3 -(A || B)- VSS`.
- OAI PMOS: `VDD -A- P4 -B- Y` (B next to Y).

**KLayout LVS (the kit's `run_lvs.py`) does not swap series transistors**: a
CDL that puts A and B the other way round in either series pair fails it
even though the logic is the same. Netgen, the second LVS, is given the same
CDL.

Wiring:

- One row of poly contacts between the NMOS and PMOS rows (contact 0.14 um
  from both Activs, `T(cont_poly_act)`), and one Metal1 strap row above it
  (a Metal1 space higher) that carries `N1` and `Y` across.
- Input pins `A` and `B` are the Metal1 pads on the NAND gates (left). The
  OAI gates (right) get the same signals through Metal2: `B` runs along the
  contact row from pad to pad; `A` drops from its pads to a track over the
  NMOS row, under the `B` strap. The two `N3` columns are joined by a Metal2
  strap below the `A` track. Pins stay on Metal1; Metal2 is internal only.
- The `N1` gate (middle column) is contacted by a GatPoly stub reaching left
  to a pad that merges with the `N1` NMOS column.
- Every x position follows from contact size, contact-to-gate space, Activ
  enclosure, Metal1 space and GatPoly space (`T(...)`); the draw proc stops
  with an error if the NMOS break falls below `Act.b` or the row does not fit.
- Pad Metal1 is made tall enough for `M1.d` (0.09 um²) rather than wide, so
  the pads keep their 0.18 um space to the neighbouring columns. The `B` pad
  sits between gate `A` and the `N1` column, which the generator's pitch
  puts 0.02 um closer than the painted layout did: its Metal1 runs from a
  space past the `A` pad to a space before the `N1` column (x 0.75..1.03),
  which still holds the Via1 and `M1.d`.
- Pins (merged Metal1 under the label, build/gds/celab_shield_1.gds): `A`
  x 0.31..0.57 and `B` x 0.75..1.03, both y 1.405..1.755, each carrying its
  Via1; `Y` x 2.20..2.46, y 1.935..2.865 on the PMOS `Y` column.

## Template reminder

- Width a whole number of 0.48 um sites; height 3.78 um; boundary on 189/4.
- `celab::util::begin` draws rails, NWell and ties; `finish` adds the pSD
  strips. Do not draw these yourself.
- Every number in the draw proc comes from `tech/celab.tcl`.
- `celab::util::via1` (util.tcl) places a Via1 with its Metal1 and Metal2
  landings (V1.c/V1.c1, Mn.c/Mn.c1).

## What the grader checks

1. `tclsh bin/celab build celab_shield_1` draws the cell.
2. `tclsh bin/celab drc celab_shield_1`: kit KLayout DRC, 0 violations.
3. `tclsh bin/celab lvs celab_shield_1`: KLayout LVS against your CDL and
   Magic extraction + netgen; both must match.
4. `tclsh bin/celab check celab_shield_1`: template (boundary, rails, NWell,
   pSD, ties, pins, grid).
5. Abutment with kit cells in four orientations (`checks/abut.py`).
6. `tclsh bin/celab sim celab_shield_1`: extracted netlist against the
   Verilog model `celab_shield_1.v`.
7. Area: **target ≤ 8 sites** (3.84 × 3.78 um, as `sg13g2_xnor2_1`).

## Measured status (this layout, 8 sites; generator-built)

| check | command | result |
|---|---|---|
| sites | `bin/celab check celab_shield_1` | 8 (14.52 um²) |
| kit DRC | `bin/celab drc celab_shield_1` | `DRC celab_shield_1 0` |
| LVS | `bin/celab lvs celab_shield_1` | `klayout=match netgen=match` |
| template | `bin/celab check celab_shield_1` | `CHECK celab_shield_1 8 pass` |
| function | `bin/celab sim celab_shield_1` | pass: 4 vectors, 8 single-input transitions, typ and slow |
| Magic DRC, `drc(full)` | `drc check`; `drc listall why` on build/gds/celab_shield_1.gds | no errors |
| grade (DRC alone and in the abutment array, both LVS, template, sim, area) | `bin/celab grade celab_shield_1 cells/celab_shield_1/celab_shield_1.tcl`, and a copy graded from /tmp/x/celab_shield_1/copy.tcl | `pass sites=8 ref=8` both |
| broken cases | `bin/celab grade-all celab_shield_1 tests/cases/celab_shield_1` | every case fails (or passes) as its `.expect` says |
| worst delay, typ (table index [3][3]: 0.3294 ns slew, 0.0648 pF) | `bin/celab lib`, `cell_rise`/`cell_fall` | B->Y rise 0.5351 ns (painted layout: B->Y rise 0.5341 ns) |
| beside the kit | `bin/celab compare celab_shield_1` | worst arc typ 0.537 / 0.429 ns rise / fall (kit xnor2_1: 0.532 / 0.425), slow 0.785 / 0.639 (kit 0.778 / 0.634); leakage typ 157.7 pW (kit 144.6) |

Files: `celab_shield_1.tcl` (generator), `celab_shield_1.cdl` (reference
schematic), `celab_shield_1.v` (Verilog model, kit style),
`bench/celab_shield_1.kit` (kit pairing for `bin/celab compare`; full
table in `reports/celab_shield_1_compare.md`). The lab cell is measured on
its extraction with wiring capacitance, the kit cell on its schematic
netlist. The higher leakage follows from the template's uniform x1 widths:
the kit's NAND stage uses 0.84 um PMOS and 0.64 um NMOS.

Picture: `build/png/celab_shield_1.png` (build output, not committed), made with
`python3 checks/png.py build/gds/celab_shield_1.gds celab_shield_1 build/png/celab_shield_1.png 1200`.

## Metal2 kept: no Metal1-only wiring found within 8 sites

Issue 11 asks for the cell's wiring on Metal1 (the horizontal Metal2 straps
block the router's vertical Metal2). With the generator's devices that was
not found within 8 sites, and no Metal1-only version was built, so its site
count is **not measured**. What stands in the way, on this template:

- Each input drives one NAND gate and one OAI gate. In the gate orders
  worked through (`A B N1 B A`, `B A A B N1`, `A B B A N1`, `N1 B A A B`,
  `A B N1 A B`) at least one pair's two gates enclose the `N1` or `Y`
  connection (a Metal1 path from a PMOS column across the band to an NMOS
  column), or `N1` has to run from the NAND to a far N1 gate across a pair:
  a Metal1 join across the band then crosses it. (Paper analysis, not an
  exhaustive search.)
- Above the PMOS contacts every `VDD` column runs up to the rail, below the
  NMOS contacts every `VSS` column runs down: the five PMOS of the cell have
  four `VDD` terminals, so a `VDD` column always lies inside a pair's span;
  the `VSS` column between the OAI's `B` and `A` gates lies inside the outer
  pair's span.
- The one free passage: the inner pair (`B`, gates 2 and 4 of `A B N1 B A`)
  has no `VSS` column in its span, so it could be joined under the NMOS row
  (GatPoly contacts below an NMOS Activ raised to y 0.70, Metal1 at
  0.40..0.56 a space above the VSS rail). The outer pair (`A`) would then
  need a GatPoly bar under the NMOS passing the other gates' end caps:
  ptap top 0.15 + Gat.d 0.07 + Gat.a 0.13 + Gat.b 0.18 + Gat.c 0.18 puts the
  NMOS Activ bottom at 0.71, and NW.d (0.31 from the NWell edge at 1.75)
  caps the top of a 0.74 um NMOS at 1.44, its bottom at 0.70. Above the
  PMOS the NWell enclosure (0.31, PMOS bottom at 2.06) leaves a 1.12 um
  PMOS no room for a bar under the N-tap.
- The kit's `sg13g2_xnor2_1` (8 sites, Metal1 only) uses a 0.64 um NMOS and
  0.84 um PMOS in its NAND stage and routes GatPoly under the raised NMOS;
  this lab's template widths (0.74 / 1.12) do not leave that room.

So `A`, `B` and `N3` still cross over in Metal2 as in the painted layout
(three horizontal Metal2 shapes, six Via1).
