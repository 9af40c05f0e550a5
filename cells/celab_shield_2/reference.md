# celab_shield_2 — how the staff reference is drawn (staff notes; the assignment is README.md)

## What the cell does

The shield compare of `celab_shield_1` with twice the output drive, for a long
`Y` net (an alarm line across a block):

    Y = !(A ^ B)        (A XNOR B)

The kit has no x2 XNOR2: its only XNOR2 is `sg13g2_xnor2_1` (x1, 8 sites),
the nearest kit cell, and the comparison below is with it.

| pin | direction | meaning |
|---|---|---|
| `A` | input | driven shield wire (near end) |
| `B` | input | returned shield wire (far end) |
| `Y` | output | 1 while A and B agree |
| `VDD`, `VSS` | inout | rails (template) |

Devices (reference `celab_shield_2.cdl`): a NAND2 `N1 = !(A & B)` at x1 and an
OAI21 `Y = !((A | B) & N1)` with every device doubled (16 transistors); NMOS
W = `T(shield2_nmos_w)` 0.72 um (the kit `nand2_2`'s finger), PMOS W =
`T(shield2_pmos_w)` 1.00 um, L 0.13 um. Series stacks as in the CDL: NAND NMOS
`VSS-A-N2-B-N1`; OAI PMOS `VDD-A-P4a-B-Y` and `VDD-A-P4b-B-Y`; OAI NMOS
`Y-N1-N3`, `N3-(A or B)-VSS`.

## Drawn with the kit's device generators

Four `magic::gencell` devices, `conn_gates 0`: the NAND (`nf 2`, gates `A B`)
and the OAI (`nf 6`, gates `N1 N1 A B B A`) in two Activs one Act.b apart:

    NAND  P  VDD | N1 | VDD          N  VSS | N2 | N1
    OAI   P  VDD | Y | VDD | P4a | Y | P4b | VDD
          N  N3  | Y | N3  | VSS | N3 | VSS | N3

- The three `A` gates are joined by a GatPoly bar **below the NMOS** and the
  three `B` gates by one **above the PMOS**: this frees the band between the
  devices, where a Metal1 track could not cross the `Y` wire. That is why the
  NMOS sits higher (`T(shield2_ndiff_y1)` 0.71, W 0.72 so that its top stays
  NW.d below the NWell) and the PMOS lower (`T(shield2_pdiff_y2)` 3.06, W 1.00
  instead of the x1 1.12).
- The OAI's contact columns are shortened and centred (`diffcov`
  `T(shield2_ncov)` 30 % NMOS, `T(shield2_pcov)` 21 % PMOS, one cut each), so
  that `N3` is joined by a strap below the `Y` cut (columns 0, 2) and one above
  the VSS cuts (columns 2, 4, 6), and the PMOS `Y` columns by a strap below the
  VDD cuts; `Y` comes down column 1 to the NMOS output cut. The `P4a`/`P4b`
  series-node columns carry no wiring; their one-cut Metal1 is drawn up to a
  space below the VDD rail (M1.d).
- `N1`: the NAND PMOS middle column and NMOS right column meet on the contact
  row and run to a pad at the left edge of the OAI Activ, from which GatPoly
  reaches the two `N1` gates (under the `Y` wire).
- Pins, Metal1 only: `A` 0.42 x 0.26 um on the NAND `A` gate (left), `B`
  0.68 x 0.26 um over OAI column 4 on the joined `B` gates, `Y` 0.26 x 0.78 um
  on the column-1 wire; a Via1 with its endcaps fits on each. No Metal2.

## Size

11 sites (5.28 x 3.78 um): 1.32 um (NAND) + 0.21 (Act.b) + 3.36 um (OAI) of
Activ (`T(shield2_sites)`). The kit's x1 XNOR2 is 8 sites; an x2 output stage
adds four fingers.

## Measured

`tclsh bin/celab compare celab_shield_2` (reports/celab_shield_2_compare.md):
ngspice on the extraction with coupling C and on the kit's schematic netlist,
input slew 0.3294 ns, load 0.0648 pF (the kit Liberty's point [3][3] for x1).

| cell | sites | um2 | typ rise / fall ns | slow rise / fall ns | leakage typ pW |
|---|---|---|---|---|---|
| celab_shield_2 | 11 | 19.96 | 0.372 / 0.296 | 0.521 / 0.419 | 235.8 |
| sg13g2_xnor2_1 | 8 | 14.52 | 0.532 / 0.425 | 0.778 / 0.634 | 144.6 |

Input capacitance (`tclsh bin/celab lib -out build/lib13s celab_shield_2`,
typ Liberty): `A` 0.0106 pF, `B` 0.0104 pF (leakage 235.8 pW); the kit's
`sg13g2_xnor2_1` in its own typ Liberty: `A` 0.0056 pF, `B` 0.0051 pF (leakage
194.8 pW). Each input drives six gates (two in the NAND, four in the OAI).

## Measured status (this layout, 11 sites)

| check | command | result |
|---|---|---|
| build | `tclsh bin/celab build celab_shield_2` | built |
| kit DRC | `tclsh bin/celab drc celab_shield_2` | `DRC celab_shield_2 0` |
| LVS | `tclsh bin/celab lvs celab_shield_2` | `klayout=match netgen=match` |
| template | `tclsh bin/celab check celab_shield_2` | `CHECK celab_shield_2 11 pass` |
| function | `tclsh bin/celab sim celab_shield_2` | pass: 4 vectors, 8 single-input transitions, typ and slow |
| grade | `tclsh bin/celab grade celab_shield_2 cells/celab_shield_2/celab_shield_2.tcl` | `GRADE celab_shield_2 pass sites=11 ref=11` (drc 0, abut 0 beside kit inv_1/nand2_1 in N, FS, FN, S rows) |
| cases | `tclsh bin/celab grade-all celab_shield_2 tests/cases/celab_shield_2` | larger: area; drc_spacing: drc M1.b; lvs_short: lvs; lvs_width: lvs; pin_missing: template |

Files: `celab_shield_2.tcl` (generator), `celab_shield_2.cdl` (reference
schematic), `celab_shield_2.v` (Verilog model, kit style),
`bench/celab_shield_2.kit` (kit pairing for `bin/celab compare`).
