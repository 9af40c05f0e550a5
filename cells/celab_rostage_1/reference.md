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

## Layout: the kit's device generators

- NMOS: `magic::gencell sg13g2::sg13_lv_nmos MN w 0.74 l 0.13 nf 2 conn_gates 0
  viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0`, columns VSS | n1 | Y,
  gates EN (left) and A (right). PMOS: the same with `sg13_lv_pmos w 1.12`,
  columns VDD | Y | VDD. `celab::util::place` puts each device's Activ corner
  where the painted layout had it (x centred in the 4 sites).
- The generator puts a contact and Metal1 on the shared diffusion n1 too (every
  finger boundary gets one). The Y wire from the middle PMOS column therefore
  cannot drop straight onto the NMOS and strap right above it as the painted
  layout did: it comes down the middle to a jog one Metal1 space above the n1
  Metal1 and runs right to the NMOS output column. For that jog the NMOS sits
  0.02 um lower than `T(ndiff_y1)` (`T(rostage1_ndiff_y1)` 0.57): n1 Metal1 top
  1.24, jog 1.42..1.58, A pad Metal1 1.76..1.92 under the PMOS (contact
  Cnt.e 0.14 below its Activ).
- EN pad left of its gate in the pin band, A pad right of its gate above the
  jog, Y pin on the descent; GatPoly columns painted between the two devices'
  end caps. Everything is Metal1; no Metal2.
- Sites: 4 painted (before), 4 with the generators (after), measured with
  `bin/celab check`.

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

## Measured status (gencell layout, 4 sites)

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
