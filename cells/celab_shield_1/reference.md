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

Ten transistors, L = 0.13 um (`T(gate_l)`):

- NAND2: `N1 = !(A & B)` (MP0, MP1 parallel, W 1.12 um; MN0, MN1 series).
- OAI21: `Y = !((A | B) & N1)` (MP2 on N1 in parallel with the series MP3/MP4
  on B and A; MN2 on N1 in series with the parallel MN3/MN4 on B and A).

Since `(A | B) & !(A & B)` is `A ^ B`, `Y` is the XNOR. The kit's
`sg13g2_xnor2_1` uses the same two stages (with other widths).

Widths: every NMOS W = 0.73 um (`T(shield1_nmos_w)`), MP2 (the OAI's
N1-gate PMOS) W = 1.01 um (`T(shield1_pmos_w)`), the other PMOS W = 1.12 um
(`T(pmos_w)`).
Until issue 11 the cell used the template's x1 widths everywhere (NMOS 0.74,
PMOS 1.12) and joined its inputs in Metal2; the Metal1-only wiring below
needs the narrower devices (why, and what it costs, under "Metal1 only").

## Layout (8 sites, 3.84 × 3.78 um)

Gate columns, left to right: **A B | N1 B A**:

    NAND  PMOS  VDD -A- N1 -B- VDD        NMOS  VSS -A- N2 -B- N1
    OAI   PMOS  VDD -N1- Y -B- P4 -A- VDD NMOS  Y -N1- N3 -B- VSS -A- N3

The ten transistors are the kit's device generators, six devices placed by
`celab::util::place`: the NAND is one `sg13g2::sg13_lv_nmos` and one
`sg13g2::sg13_lv_pmos` with `nf 2`; the OAI is, in each row, an `nf 1`
device for the N1 gate and an `nf 2` device for the B-A pair, sharing the
N3 (NMOS) / Y (PMOS) column; all `conn_gates 0` (separate gates, shared
diffusion), `viasrc/viadrn/viagate 0`, `topc 0 botc 0`, `doports 0`. The
pair sits 0.03 um right of the shared column (Gat.d 0.07 − (Cnt.f 0.11 −
Cnt.c 0.07)): its PMOS is taller than the N1 gate's and its Activ then keeps
Gat.d from that gate's end cap (with no offset the kit DRC gave 1 Gat.d
error, measured); the two contacts of the shared column merge into one
0.19 um wide, in which Magic places one cut. The NAND's devices keep the
generator's full contact columns; the OAI's are drawn with `diffcov`
(`T(shield1_ncov)`, `T(shield1_pcov)`, and the pair's PMOS coverage made to
reach down as far as the N1 device's, so that the merged Y contact holds a
cut: with both centred the two spans overlapped less than a cut and the
GDS had none there, KLayout LVS mismatch, netgen match, measured) so that
each column is one cut and Metal1 passes above and below it. Each row is two Activs with a 0.28 um break between
the NAND and the OAI: the NMOS pull-down graph has four odd nodes (N1, VSS,
N3, Y), and the break also holds the N1 gate contact (below).

The layout is **GatPoly and Metal1 only** (no Via1, no Metal2):

- `A`: the NAND's A gate and the OAI's A gate (the outer columns) are joined
  by a GatPoly runner under the NMOS row, y 0.22..0.35 (`T(ptap_y2)` +
  Gat.d), as `celab_shield_2` does.
- `B`: the NAND's B gate and the OAI's B gate are joined by a GatPoly runner
  over the PMOS row, y 3.43..3.56 (Gat.d below the N-tap), passing over the
  OAI's N1 gate.
- `N1`: the NAND PMOS N1 column comes down to the gate-contact row, runs
  across gate B to the NAND NMOS N1 column and on to a GatPoly contact in
  the Activ break; GatPoly from there runs right to the OAI's N1 gate, under
  the Metal1 of the OAI's Y column.
- `Y`: the OAI NMOS Y column (left end) rises to a jog under the OAI PMOS
  cuts, over the N1 gate into the PMOS Y column.
- `N3`: the two OAI NMOS N3 columns are joined by a strap one M1.b over the
  VSS cut between them.
- `P4` (series node) has a contact and Metal1 drawn up to M1.d, not wired.
- Pins (merged Metal1 under the label, build/gds/celab_shield_1.gds): `A`
  x 0.12..0.54, y 1.55..1.95 (pad on the NAND A gate's contact); `B`
  x 2.605..3.625, y 1.685..1.945 (over the N3 strap, on the OAI B gate's
  contact); `Y` the Y wire, x 1.81..2.61, y 0.985..2.775.

Series stack order, as drawn and as written in the CDL:

- NAND NMOS: `VSS -A- N2 -B- N1` (A next to VSS, B next to N1).
- OAI NMOS: `Y -N1- N3 -(A || B)- VSS`.
- OAI PMOS: `VDD -A- P4 -B- Y` (B next to Y).

**KLayout LVS (the kit's `run_lvs.py`) does not swap series transistors**: a
CDL that puts A and B the other way round in either series pair fails it
even though the logic is the same. Netgen, the second LVS, is given the same
CDL.

Every x and y follows from contact size, contact-to-gate space, Activ
enclosure, Metal1 and GatPoly spaces and the two runners (`T(...)`); the draw
proc stops with an error if the runners, the band levels, the N1 contact or
the B pin do not fit.

### Metal1 only: what it needs and what it costs

Issue 11 asks for the cell's wiring on Metal1 (the old horizontal Metal2
straps blocked the router's vertical Metal2). Each input drives one NAND
gate and one OAI gate, and in every gate order worked through one input pair
encloses the `N1` or `Y` link (a Metal1 path from a PMOS column across the
band to an NMOS column), or lies across a `VDD` / `VSS` column (see the
notes of main before issue 11). So both inputs leave the band: one GatPoly
runner under the NMOS and one over the PMOS. Their heights set the device
widths (rules from SG13G2_os_layout_rules.pdf, the kit DRC confirms them):

- under the NMOS: ptap top 0.15 + Gat.d 0.07 + runner Gat.a 0.13 + Gat.b 0.18
  to the end caps of the gates it passes + Gat.c 0.18 puts the NMOS bottom at
  0.71; NW.d (0.31 from the NWell edge at 1.75) caps its top at 1.44, so
  W ≤ 0.73 (0.74 fails NW.d, measured on `celab_srpuf_1`'s variant);
- over the PMOS: N-tap bottom 3.63 − Gat.d 0.07 − 0.13 − Gat.b 0.18 − Gat.c
  0.18 caps the top of the PMOS the runner passes at 3.07, and the NWell
  enclosure of P+Activ keeps its bottom at 2.06: W ≤ 1.01. The runner passes
  over the OAI's N1 gate only (it starts at the NAND's B gate and ends at
  the OAI's), so only MP2 is narrowed; the series pull-up MP3/MP4 keeps
  1.12 um in its own generator device (above).

Measured (`tclsh bin/celab lib` at typ, table index [3][3]: 0.3294 ns slew,
0.0648 pF; runs in another folder, `-out`): worst arc B->Y rise
**0.536 ns** against 0.535 ns with Metal2 and the x1 widths. A first
drawing with the whole OAI PMOS at 1.01 um (one `nf 3` device) gave
0.579 ns (+8 %): the slow arc is the series pull-up, which keeps its width
here.

## Template reminder

- Width a whole number of 0.48 um sites; height 3.78 um; boundary on 189/4.
- `celab::util::begin` draws rails, NWell and ties; `finish` adds the pSD
  strips. Do not draw these yourself.
- Every number in the draw proc comes from `tech/celab.tcl`.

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

## Measured status (this layout, 8 sites; generator-built, GatPoly and Metal1 only)

| check | command | result |
|---|---|---|
| sites | `bin/celab check celab_shield_1` | 8 (14.52 um²) |
| kit DRC | `bin/celab drc celab_shield_1` | `DRC celab_shield_1 0` |
| LVS | `bin/celab lvs celab_shield_1` | `klayout=match netgen=match` |
| template | `bin/celab check celab_shield_1` | `CHECK celab_shield_1 8 pass` |
| function | `bin/celab sim celab_shield_1` | pass: 4 vectors, 8 single-input transitions, typ and slow |
| Magic DRC, `drc(full)` | `drc check`; `drc listall why` on build/gds/celab_shield_1.gds | no errors |
| Metal2 / Via1 | KLayout, shapes on 10/0 and 19/0 of build/gds/celab_shield_1.gds | 0 / 0 (before issue 11: 5 Metal2 shapes, 3 merged, and 6 Via1) |
| grade (DRC alone and in the abutment array, both LVS, template, sim, area) | `bin/celab grade celab_shield_1 cells/celab_shield_1/celab_shield_1.tcl`, and a copy graded from /tmp/m1copy/celab_shield_1/copy.tcl | `pass sites=8 ref=8` both |
| broken cases | `tclsh tests/cases/make_cases.tcl -force celab_shield_1`; `bin/celab grade-all celab_shield_1 tests/cases/celab_shield_1` | every case fails as its `.expect` says (drc M1.b, area graded down, lvs shorted, lvs LVS, template missing A) |
| worst delay, typ (table index [3][3]: 0.3294 ns slew, 0.0648 pF) | `bin/celab lib -out DIR -corners typ_1p20V_25C celab_shield_1`, `cell_rise`/`cell_fall` | B->Y rise 0.536 ns (Metal2 layout with the x1 widths: B->Y rise 0.535 ns) |
| beside the kit | `bin/celab compare celab_shield_1` | worst arc typ 0.536 / 0.430 ns rise / fall (kit xnor2_1: 0.532 / 0.425), slow 0.780 / 0.642 (kit 0.778 / 0.634); leakage typ 154.3 pW (kit 144.6) |

Files: `celab_shield_1.tcl` (generator), `celab_shield_1.cdl` (reference
schematic), `celab_shield_1.v` (Verilog model, kit style),
`bench/celab_shield_1.kit` (kit pairing for `bin/celab compare`; full
table in `reports/celab_shield_1_compare.md`). The lab cell is measured on
its extraction with wiring capacitance, the kit cell on its schematic
netlist. The higher leakage follows from the template's x1 widths: the
kit's NAND stage uses 0.84 um PMOS and 0.64 um NMOS.

Picture: `build/png/celab_shield_1.png` (build output, not committed), made with
`python3 checks/png.py build/gds/celab_shield_1.gds celab_shield_1 build/png/celab_shield_1.png 1200`.
