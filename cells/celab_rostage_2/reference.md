# celab_rostage_2 — how the staff reference is drawn (staff notes; the assignment is README.md)

## What the cell does

The same enabled ring stage as `celab_rostage_1`, with twice the drive:

    Y = !(EN & A)

`EN = 0` forces `Y = 1` (ring stopped); `EN = 1` makes the stage an inverter
of `A`. Logically the kit's `sg13g2_nand2_2`.

| pin | direction | meaning |
|---|---|---|
| `EN` | input | enable: 0 stops the ring (Y = 1) |
| `A` | input | ring signal (previous stage's Y) |
| `Y` | output | inverting output |
| `VDD`, `VSS` | inout | rails (template) |

Devices (reference `celab_rostage_2.cdl`): every input drives **two gate
fingers**, each of the template's x1 width: four parallel PMOS fingers of
1.12 um (2.24 um per input) and two NMOS fingers of 0.74 um per input
(1.48 um per input), L = 0.13 um. (The kit's `nand2_2` uses 2 × 0.72 um
NMOS; this lab keeps the template's 0.74 um.)

## Stack order and finger plan

Gate order left to right: `EN EN A A`.

- NMOS contact columns: `n1 | EN | VSS | EN | n1 | A | Y | A | n1`. Each
  `EN` finger runs from `VSS` to the stack node `n1`; each `A` finger from
  `n1` to `Y`. **`A` is next to the output, `EN` next to `VSS`**, as in
  `celab_rostage_1` and for the same reason: `EN` is static while the ring
  runs, so `n1` sits at VSS and each edge of `A` only moves the output node.
  The two rows are the kit's device generators: one `sg13g2::sg13_lv_nmos`
  and one `sg13g2::sg13_lv_pmos`, each `nf 4 conn_gates 0` (four fingers,
  separate gates, shared diffusion), `viasrc/viadrn/viagate 0`, `topc 0
  botc 0`, `doports 0`, placed by `celab::util::place`. The generator
  contacts every column, so the NMOS is drawn with `diffcov` giving one
  centred cut per column (`T(ncont_short_h)` = 0.16 um, y 0.78..0.94) on an
  Activ lowered to `T(rostage2_ndiff_y1)` (y 0.49..1.23): the three `n1`
  columns are joined by a Metal1 strap one space above the `VSS` contact on
  the left (y 1.12..1.28) and one a space below the `Y` contact on the right
  (y 0.44..0.60, a space above the VSS rail).
- PMOS contact columns: `VDD | EN | Y | EN | VDD | A | Y | A | VDD`, drawn
  with `diffcov` for two centred cuts (`T(cont_2cut_h)` = 0.50 um, y
  2.37..2.87), so a Metal1 strap joining the two `Y` columns runs a space
  below the middle VDD contact (y 2.03..2.19); the `Y` wire then goes
  straight down through the band to the NMOS `Y` contact.
- Inputs: a GatPoly bar in the band joins each input's two fingers; the `EN`
  contact sits between the `EN` fingers, the `A` contact outside the right
  `A` finger (the `Y` wire passes over the `A` poly bar). Pins (pin layer
  8/2 on build/gds/celab_rostage_2.gds): `EN` x 0.80..1.06, `A` x
  2.29..2.55, both y 1.46..1.85 (between the `n1` strap and the `Y` strap);
  `Y` x 1.82..2.08, y 1.47..1.90. Every pin has room for a Via1 with its
  enclosure.

KLayout LVS does not swap series transistors: the CDL names the `A` fingers
(MN0a/b) between `Y` and `net1`, the `EN` fingers (MN1a/b) between `net1`
and `VSS`, one line per finger (`ng=1`; KLayout merges parallel fingers,
netgen needs `ng=1` lines).

## Template reminder

- Width a whole number of 0.48 um sites; height 3.78 um; boundary on 189/4.
- Rails, NWell, tie rows come from `celab::util::begin`, pSD strips from
  `finish`: do not draw them.
- Every number in the draw proc comes from `tech/celab.tcl`; x positions are
  derived from contact size, contact-to-gate spacing, Activ enclosure and
  gate length, device row centred in the cell. Finger count
  `T(rostage2_fingers)` = 2 (the draw proc is written for 2 and says so).
- Input pins: Metal1 pads in the band between the `n1` and `Y` straps.

## What the grader checks

1. `tclsh bin/celab build celab_rostage_2`
2. `tclsh bin/celab drc celab_rostage_2`: kit KLayout DRC, 0 violations.
3. `tclsh bin/celab lvs celab_rostage_2`: KLayout LVS and netgen both match.
4. `tclsh bin/celab check celab_rostage_2`: template.
5. Abutment with kit cells (`checks/abut.py`).
6. `tclsh bin/celab sim celab_rostage_2`: extracted netlist vs `celab_rostage_2.v`.
7. Area: **target ≤ 6 sites** (2.88 × 3.78 um, as `sg13g2_nand2_2`).

## Measured status (this layout, 6 sites; generator-built)

| check | command | result |
|---|---|---|
| sites | `bin/celab check celab_rostage_2` | 6 (10.89 um²) |
| kit DRC | `bin/celab drc celab_rostage_2` | `DRC celab_rostage_2 0` |
| LVS | `bin/celab lvs celab_rostage_2` | `klayout=match netgen=match` |
| template | `bin/celab check celab_rostage_2` | `CHECK celab_rostage_2 6 pass` |
| function | `bin/celab sim celab_rostage_2` | pass: 4 vectors, 8 single-input transitions, typ and slow |
| Magic DRC, `drc(full)` | `drc check`; `drc listall why` on build/gds/celab_rostage_2.gds | no errors |
| grade (DRC alone and in the abutment array, both LVS, template, sim, area) | `bin/celab grade celab_rostage_2 cells/celab_rostage_2/celab_rostage_2.tcl`, and a copy graded from /tmp/x/celab_rostage_2/copy.tcl | `pass sites=6 ref=6` both |
| broken cases | `bin/celab grade-all celab_rostage_2 tests/cases/celab_rostage_2` | every case fails (or passes) as its `.expect` says |
| worst delay, typ (table index [3][3]: 0.3294 ns slew, 0.0648 pF) | `bin/celab lib`, `cell_rise`/`cell_fall` | A->Y fall 0.4095 ns (painted layout: A->Y fall 0.4094 ns) |

Files: `celab_rostage_2.tcl` (generator), `celab_rostage_2.cdl` (reference
schematic), `alt/stack_swapped.cdl` (the other stack order, accepted),
`celab_rostage_2.v` (Verilog model, kit style).
