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
  Activ enclosure and gate length, and centres the device row in the cell.
- Input pins are Metal1 pads in the band between the NMOS and PMOS rows,
  `T(pin_y1)`..`T(pin_y2)` (y 1.47..1.90), as the kit's. Metal1 of the NMOS
  contact columns ends one Metal1 space (`T(m1_space)`) below that band.
- Gate poly pads sit on the *outside* of the gates so that the `Y` wire can
  run straight down between the two input pins.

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

## Measured status (this layout, 4 sites)

| check | command | result |
|---|---|---|
| sites | `bin/celab check` | 4 (7.26 um²) |
| kit DRC | `bin/celab drc` | `DRC celab_rostage_1 0` |
| LVS | `bin/celab lvs` | `klayout=match netgen=match` |
| template | `bin/celab check` | `CHECK celab_rostage_1 4 pass` |
| abutment | `checks/abut.py celab_rostage_1` | `ABUT celab_rostage_1 0` |
| Magic DRC, `drc(full)` | `drc check`; `drc listall why` | no errors |
| function | `bin/celab sim` | pass: 4 vectors, 8 transitions, typ and slow |

Files: `celab_rostage_1.tcl` (generator), `celab_rostage_1.cdl` (reference
schematic), `celab_rostage_1.v` (Verilog model, kit style).

## Why the devices are painted, not placed with the kit's generator

A version placing two nf=2 `sg13g2::sg13_lv_nmos`/`sg13_lv_pmos` gencells was drawn
(4 sites, DRC 0, both LVS engines match, template, sim and abutment pass; delay A->Y
0.4132 ns against 0.4131 ns painted, typ). It cannot be routed: the generator puts a
contact and Metal1 on the stack's middle node, the output wire has to jog above it,
and the A pin pad left between that jog and the VDD strap is 0.19 um tall, less than
the 0.21 um a Via1 needs (V1.a 0.19 + 2 x V1.c 0.01). OpenROAD's detailed router stops
on it in the block (`[ERROR DRT-0073] No access point for ro0/A (celab_rostage_1)`,
tests/flow.test). The painted stack has no middle-node contact and keeps the pad
1.47..1.90 um. The gencell version is kept as a student answer in
`tests/cases/forms/celab_rostage_1/answer.tcl` (it grades pass: the grade does not
route a block).
