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
  The three `n1` columns are joined in Metal1: a strap above the single
  bottom VSS cut on the left, a strap below the single top `Y` cut on the
  right.
- PMOS contact columns: `VDD | EN | Y | EN | VDD | A | Y | A | VDD`. The
  middle VDD column keeps one cut at the top so that a Metal1 strap joining
  the two `Y` columns runs under it; the `Y` wire then goes straight down
  through the band to the NMOS `Y` cut.
- Inputs: a GatPoly bar in the band joins each input's two fingers; the `EN`
  contact sits between the `EN` fingers, the `A` contact outside the right
  `A` finger (the `Y` wire passes over the `A` poly bar).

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
- Input pins: Metal1 pads in the band `T(pin_y1)`..`T(pin_y2)`.

## What the grader checks

1. `tclsh bin/celab build celab_rostage_2`
2. `tclsh bin/celab drc celab_rostage_2`: kit KLayout DRC, 0 violations.
3. `tclsh bin/celab lvs celab_rostage_2`: KLayout LVS and netgen both match.
4. `tclsh bin/celab check celab_rostage_2`: template.
5. Abutment with kit cells (`checks/abut.py`).
6. `tclsh bin/celab sim celab_rostage_2`: extracted netlist vs `celab_rostage_2.v`.
7. Area: **target ≤ 6 sites** (2.88 × 3.78 um, as `sg13g2_nand2_2`).

## Measured status (this layout, 6 sites)

| check | command | result |
|---|---|---|
| sites | `bin/celab check` | 6 (10.89 um²) |
| kit DRC | `bin/celab drc` | `DRC celab_rostage_2 0` |
| LVS | `bin/celab lvs` | `klayout=match netgen=match` |
| template | `bin/celab check` | `CHECK celab_rostage_2 6 pass` |
| abutment | `checks/abut.py celab_rostage_2` | `ABUT celab_rostage_2 0` |
| Magic DRC, `drc(full)` | `drc check`; `drc listall why` | no errors |
| function | `bin/celab sim` | pass: 4 vectors, 8 transitions, typ and slow |

Files: `celab_rostage_2.tcl` (generator), `celab_rostage_2.cdl` (reference
schematic), `celab_rostage_2.v` (Verilog model, kit style).

## Devices painted, not placed with the kit's generators (yet)

The transistors of this reference are still painted by `celab::util`
(`gate`, `dcont`), not placed with `magic::gencell sg13g2::sg13_lv_nmos` /
`sg13_lv_pmos` as issue 11 asks. Why: the painted layout keeps single cuts in the VSS (NMOS) and middle VDD (PMOS) columns so that the n1 and Y straps pass beside them; the generator draws every column fully contacted, which closes those passages. The site count of a
generator-built version was not measured (UNMET.md); the painted one is
measured by `bin/celab check`.

