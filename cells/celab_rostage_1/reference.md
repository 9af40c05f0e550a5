# celab_rostage_1 — how the staff reference is drawn (staff notes; the assignment is README.md)

## What the cell does

A 2-input NAND used as one stage of an enabled ring oscillator:

    Y = !(EN & A)

With `EN = 0` the output is forced high and the ring stops in a known state;
with `EN = 1` the stage inverts `A`, and an odd number of stages chained
`Y -> A` oscillates. Logically it is the kit's `sg13g2_nand2_1`; the lab is
about drawing it yourself, on the template, with the stack order chosen on
purpose.

| pin | direction | meaning |
|---|---|---|
| `EN` | input | enable: 0 stops the ring (Y = 1) |
| `A` | input | ring signal (previous stage's Y) |
| `Y` | output | inverting output |
| `VDD`, `VSS` | inout | rails (template) |

Devices (reference `celab_rostage_1.cdl`): two parallel PMOS W = 1.12 um, two
series NMOS W = 0.74 um, all L = 0.13 um — the template's x1 widths
(`T(pmos_w)`, `T(nmos_w)`, `T(gate_l)`).

## Stack order: which input is next to the output

**`A` is on the output-side NMOS (MN0, drain on `Y`); `EN` is on the NMOS next
to `VSS` (MN1).** Layout, left to right: NMOS columns `VSS | EN | n1 | A | Y`,
PMOS columns `VDD | EN | Y | A | VDD`.

Why: while the ring runs, `EN` is held at 1, so the `EN` transistor is always
on and the stack node `n1` stays at VSS. Each falling edge of `Y` then only
has to discharge the output node through the two devices. Had `A` been at the
bottom, `n1` would be charged up through the (on) `EN` device every time `A`
is low and `Y` is high, and every `A` rising edge would have to discharge
`n1` as well as `Y`: more charge, a slower and more power-hungry stage. The
`EN` edge happens once per start/stop, so its own speed does not matter. This
is also the kit's order (in `sg13g2_nand2_1` the fast input `A` is next to
`Y`).

The stack order matters to the grader: **KLayout LVS (the kit's `run_lvs.py`)
does not swap series transistors**, so your CDL must name the same input next
to the output as your layout. (Checked: the layout with a CDL whose stack is
swapped fails KLayout LVS, and it failed netgen in the same test too.)

## Template reminder

- Width a whole number of 0.48 um sites; height 3.78 um; boundary on 189/4.
- `celab::util::begin` draws the rails (Metal1 0.44 wide on the cell edges),
  the NWell (y 1.75..4.17, 0.24 past each side) and the tie rows under both
  rails; `finish` adds the kit-style pSD strips. Do not draw these yourself.
- Every number in the draw proc comes from `tech/celab.tcl` (`T(...)`): this
  cell derives all x positions from contact size, contact-to-gate spacing,
  Activ enclosure and gate length (as the generator spaces its fingers), and
  centres the device row in the cell.
- The four transistors are the kit's device generators: one
  `sg13g2::sg13_lv_nmos` and one `sg13g2::sg13_lv_pmos`, each `nf 2
  conn_gates 0` (two fingers with separate gates sharing the middle
  diffusion: the series stack on the NMOS side, two parallel devices on the
  PMOS side), `viasrc/viadrn/viagate 0`, `topc 0 botc 0`, `doports 0`;
  `celab::util::place` puts their Activ at the x of the centred row, NMOS
  Activ bottom `T(rostage1_ndiff_y1)` (y 0.57), PMOS Activ top
  `T(pdiff_y2)`. The gates are joined through the band in GatPoly.
- The generator contacts every diffusion column, the stack node `n1` too:
  NMOS columns `VSS | n1 | Y` all carry cuts and Metal1 up to y 1.24.
  The PMOS is drawn with `diffcov` so that its contacts span only
  `T(cont_2cut_h)` = 0.50 um (two cuts) centred on the Activ, y 2.37..2.87
  instead of 2.13..3.11: that frees the band up to y 2.19 for Metal1.
- `Y` comes down the middle PMOS column, jogs right one Metal1 space above
  the `n1` contact (y 1.42..1.58) and goes down the right NMOS column.
- Pins, every one 0.43 um tall (a Via1 with its enclosure fits on each):
  `EN` x 0.36..0.62, y 1.47..1.90 (`T(pin_y1)`..`T(pin_y2)`), left of its
  gate; `Y` x 0.83..1.09, y 1.47..1.90 on the middle wire; `A` x 1.27..1.80,
  y 1.76..2.19, right of its gate, between the `Y` jog and the short PMOS
  contacts (measured on build/gds/celab_rostage_1.gds, pin layer 8/2).

## What the grader checks

1. `tclsh bin/celab build celab_rostage_1` draws the cell.
2. `tclsh bin/celab drc celab_rostage_1`: the kit's KLayout DRC, 0 violations.
3. `tclsh bin/celab lvs celab_rostage_1`: KLayout LVS against your CDL *and*
   Magic extraction + netgen: both must match.
4. `tclsh bin/celab check celab_rostage_1`: template (boundary, rails, NWell,
   pSD, ties, pins, grid).
5. Abutment with the kit's `inv_1`/`nand2_1` in four orientations
   (`checks/abut.py`), kit DRC on the array.
6. `tclsh bin/celab sim celab_rostage_1`: extracted netlist against the
   Verilog model `celab_rostage_1.v`.
7. Area: **target ≤ 4 sites** (1.92 × 3.78 um, as `sg13g2_nand2_1`).

## Measured status (this layout, 4 sites; generator-built)

| check | command | result |
|---|---|---|
| sites | `bin/celab check celab_rostage_1` | 4 (7.26 um²) |
| kit DRC | `bin/celab drc celab_rostage_1` | `DRC celab_rostage_1 0` |
| LVS | `bin/celab lvs celab_rostage_1` | `klayout=match netgen=match` |
| template | `bin/celab check celab_rostage_1` | `CHECK celab_rostage_1 4 pass` |
| function | `bin/celab sim celab_rostage_1` | pass: 4 vectors, 8 single-input transitions, typ and slow |
| Magic DRC, `drc(full)` | `drc check`; `drc listall why` on build/gds/celab_rostage_1.gds | no errors |
| grade (DRC alone and in the abutment array, both LVS, template, sim, area) | `bin/celab grade celab_rostage_1 cells/celab_rostage_1/celab_rostage_1.tcl`, and a copy graded from /tmp/x/celab_rostage_1/copy.tcl | `pass sites=4 ref=4` both |
| broken cases | `bin/celab grade-all celab_rostage_1 tests/cases/celab_rostage_1` | every case fails (or passes) as its `.expect` says |
| worst delay, typ (table index [3][3]: 0.3294 ns slew, 0.0648 pF) | `bin/celab lib`, `cell_rise`/`cell_fall` | A->Y fall 0.4132 ns (painted layout: A->Y fall 0.4131 ns) |
| router access (the block, views regenerated from this layout) | `bin/celab lef`, `bin/celab lib`, `bin/celab block` | OpenROAD places and routes `celab_cr8x8` with no DRT-0073 (detailed route ends with 0 violations), block LVS match, STA met at the three corners; the merged kit DRC found 1 M1.b, between a `celab_decap_1` filler (inserted by ORFS after routing, 5_3_fillcell) and a router Metal1 patch on the neighbouring `sg13g2_and2_1` pin, not in this cell |

Files: `celab_rostage_1.tcl` (generator), `celab_rostage_1.cdl` (reference
schematic), `alt/stack_swapped.cdl` (the other stack order, accepted),
`celab_rostage_1.v` (Verilog model, kit style).
