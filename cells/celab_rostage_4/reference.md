# celab_rostage_4 — how the staff reference is drawn (staff notes; the assignment is README.md)

## What the cell does

The same enabled ring stage as `celab_rostage_1`, with four times the drive:

    Y = !(EN & A)

`EN = 0` forces `Y = 1` (ring stopped); `EN = 1` makes the stage an inverter
of `A`. Logically a NAND2. The kit has no x4 NAND2: its largest is
`sg13g2_nand2_2` (x2, 6 sites; `libs.ref/sg13g2_stdcell/lef` has `nand2_1`,
`nand2_2`, `nand2b_1`, `nand2b_2` only), so the comparison below is with
`sg13g2_nand2_2`.

| pin | direction | meaning |
|---|---|---|
| `EN` | input | enable: 0 stops the ring (Y = 1) |
| `A` | input | ring signal (previous stage's Y) |
| `Y` | output | inverting output |
| `VDD`, `VSS` | inout | rails (template) |

Devices (reference `celab_rostage_4.cdl`): every input drives **four gate
fingers** of the template's x1 width: eight parallel PMOS fingers of 1.12 um
(4.48 um per input) and four NMOS fingers of 0.74 um per input (2.96 um per
input), L = 0.13 um.

## Drawn with the kit's device generators

One `magic::gencell sg13g2::sg13_lv_nmos` and one `sg13_lv_pmos`, each
`nf 8 conn_gates 0` (eight separate gates, shared diffusion), gate order
`EN EN EN EN A A A A`, placed by `celab::util::place`.

- NMOS contact columns: `n1 | VSS | n1 | VSS | n1 | Y | n1 | Y | n1`. Each
  `EN` finger runs from `VSS` to the stack node `n1`, each `A` finger from
  `n1` to `Y`: **`A` next to the output, `EN` next to `VSS`**, as in
  `celab_rostage_1`/`_2`.
- PMOS contact columns: `VDD | Y | VDD | Y | VDD | Y | VDD | Y | VDD`.
- The generator contacts every column over the whole Activ height by default,
  which leaves no passage for the straps. With `diffcov` (the generator's
  contact coverage) the columns are shortened and centred:
  `T(rostage4_ncov)` = 40 % on the NMOS (one cut a column),
  `T(rostage4_pcov)` = 55 % on the PMOS (two cuts a column). Then the n1
  columns 0, 2, 4 are joined by a Metal1 strap a space above the VSS cuts,
  the n1 columns 4, 6, 8 by a strap a space below the Y cuts, and the PMOS Y
  columns by a strap a space below the VDD cuts; `Y` comes down columns 5
  and 7 to the NMOS output cuts.
- Inputs: a GatPoly bar in the band joins each input's four fingers; the `EN`
  contact is over NMOS column 2, the `A` contact over column 6 (between the
  two `Y` wires). Pins: `EN` 1.28 x 0.23 um, `A` 0.40 x 0.23 um (a Via1 with
  its Metal1 endcaps, 0.29 x 0.21 um, fits on each), `Y` 0.26 x 0.91 um.
  Metal1 only; no Metal2.

KLayout LVS does not swap series transistors: the CDL names the `A` fingers
(MN0a..d) between `Y` and `net1`, the `EN` fingers (MN1a..d) between `net1`
and `VSS`, one line per finger. The other stack order is accepted
(`alt/stack_swapped.cdl`; case `stack_swapped` grades pass).

## Size

10 sites (4.80 x 3.78 um): eight gates in one row of contact columns need
2 x 0.07 + 9 x 0.16 + 16 x 0.11 + 8 x 0.13 = 4.38 um of Activ
(`T(rostage4_sites)`). `sg13g2_nand2_2` is 6 sites for four fingers; two
`nand2_2` side by side (the same x4 drive) are 12 sites.

## Measured

`tclsh bin/celab compare celab_rostage_4` (reports/celab_rostage_4_compare.md):
ngspice on the extraction with coupling C and on the kit's schematic netlist,
input slew 0.3294 ns, load 0.0648 pF (the kit Liberty's point [3][3] for x1).

| cell | sites | um2 | typ rise / fall ns | slow rise / fall ns | leakage typ pW |
|---|---|---|---|---|---|
| celab_rostage_4 | 10 | 18.14 | 0.188 / 0.208 | 0.244 / 0.280 | 234.3 |
| sg13g2_nand2_2 | 6 | 10.89 | 0.244 / 0.284 | 0.312 / 0.389 | 115.9 |

Input capacitance (`tclsh bin/celab lib -out build/lib13 celab_rostage_4`,
typ Liberty): `A` 0.0163 pF, `EN` 0.0166 pF; the kit's
`sg13g2_nand2_2` in its own typ Liberty: `A` 0.0056 pF, `B` 0.0057 pF (its
Liberty leakage 160.6 pW; the lab cell's Liberty leakage 234.3 pW, the
same as the compare bench). Four fingers per input load the driving stage
with about 2.9 x the kit x2 cell's input capacitance.

## Measured status (this layout, 10 sites)

| check | command | result |
|---|---|---|
| build | `tclsh bin/celab build celab_rostage_4` | built |
| kit DRC | `tclsh bin/celab drc celab_rostage_4` | `DRC celab_rostage_4 0` |
| LVS | `tclsh bin/celab lvs celab_rostage_4` | `klayout=match netgen=match` |
| template | `tclsh bin/celab check celab_rostage_4` | `CHECK celab_rostage_4 10 pass` |
| function | `tclsh bin/celab sim celab_rostage_4` | pass: 4 vectors, 8 single-input transitions, typ and slow |
| grade | `tclsh bin/celab grade celab_rostage_4 cells/celab_rostage_4/celab_rostage_4.tcl` | `GRADE celab_rostage_4 pass sites=10 ref=10` (drc 0, abut 0 beside kit inv_1/nand2_1 in N, FS, FN, S rows) |
| cases | `tclsh bin/celab grade-all celab_rostage_4 tests/cases/celab_rostage_4` | larger: area; drc_spacing: drc M1.b; lvs_short: lvs; lvs_width: lvs; pin_missing: template; stack_swapped: pass |

Files: `celab_rostage_4.tcl` (generator), `celab_rostage_4.cdl` (reference
schematic), `alt/stack_swapped.cdl`, `celab_rostage_4.v` (Verilog model, kit
style), `bench/celab_rostage_4.kit` (kit pairing for `bin/celab compare`).
