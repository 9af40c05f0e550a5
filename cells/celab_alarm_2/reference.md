# celab_alarm_2 — how the staff reference is drawn (staff notes; the assignment is README.md)

## What the cell does

The sticky alarm latch of `celab_alarm_1` with every device doubled, for a
wide alarm net (a long `Q` line to many readers):

    Q = !(SET_B & Q_N)        Q_N = !(RESET_B & Q)

The same function, model (`celab_alarm_2.v`, `celab_alarm_1.v` renamed) and
bench (`bench/celab_alarm_2.seq`) as `celab_alarm_1`, both-low state included
(Q = Q_N = 1, the input released last decides). The kit has no SR latch; the
comparison cell of the project is `sg13g2_dlhq_1` (`kitpair` in
tcl/celab/char.tcl, as for `celab_alarm_1`), and `celab_alarm_1` itself.

| pin | direction | meaning |
|---|---|---|
| `SET_B` | input, active low | raise the alarm (left) |
| `RESET_B` | input, active low | clear the alarm (right) |
| `Q` | output | alarm flag |
| `Q_N` | output | complement (except both-low) |
| `VDD`, `VSS` | inout | rails (template) |

Devices (reference `celab_alarm_2.cdl`): each NAND has two fingers per input,
PMOS W = `T(alarm2_pmos_w)` 1.00 um, NMOS W 0.74 um, L 0.13 um.

## Drawn with the kit's device generators

Each NAND is one `sg13_lv_nmos` and one `sg13_lv_pmos`, `nf 4 conn_gates 0`,
gate order `fb in in fb`; the two NANDs are separate devices one Act.b apart:

    NMOS  VSS -fb- n1 -in- OUT -in- n1' -fb- VSS
    PMOS  VDD -fb- OUT -in- VDD -in- OUT -fb- VDD

left NAND: in `SET_B`, fb `Q_N`, OUT `Q`; right NAND: in `RESET_B`, fb `Q`,
OUT `Q_N`. Inputs next to the output, feedback next to VSS, as in
`celab_alarm_1`; each NAND's two stacks keep their own middle node (`n1`,
`n1'`: no wiring, their Metal1 drawn down towards the rail for M1.d).

- The feedback gates of each NAND (fingers 0 and 3) are joined by a GatPoly bar
  **above its PMOS** (PMOS W 1.00, top `T(alarm2_pdiff_y2)` 3.06 as in
  `celab_shield_2`), so the band needs no feedback track inside a NAND.
- The cross-coupling: the two feedback contacts sit side by side in the gap
  between the NANDs, the left NAND's (fed by `Q_N`) on a **high** contact row,
  the right NAND's (fed by `Q`) on a **low** row; `Q` runs on the low row from
  the left NAND's output wire to the right pad, `Q_N` on the high row from the
  right NAND's output wire to the left pad. Each output's NMOS column jogs on
  the low row to the stack-node column facing the gap, which carries it up to
  its PMOS strap (under the VDD cuts); that wire is 0.16 um wide where it
  passes the other net's pad.
- The band holds the two contact rows (Cnt.e 0.14 from both Activs) and the
  output strap: the NMOS sits lower than the template's, `T(alarm2_ndiff_y1)`
  0.48 (pSD.j keeps its gates 0.30 from the tie pSD), and the generators'
  contact columns are one cut (`diffcov` `T(alarm2_ncov)` 27 %,
  `T(alarm2_pcov)` 20 %).
- Inputs: a GatPoly bar over each NAND's output column on the high row; the
  pin (0.84 x 0.74 um) beside it, away from the gap. `Q` 0.26 x 0.40 um,
  `Q_N` 0.26 x 0.50 um on their wires. Metal1 only; no Metal2.

## Size

11 sites (5.28 x 3.78 um), `T(alarm2_sites)`: two 4-gate Activs of 2.34 um and
Act.b. `celab_alarm_1` is 6 sites, `sg13g2_dlhq_1` 17.

## Measured

Liberty of the extracted cell (`tclsh bin/celab lib -out build/lib13al
celab_alarm_2`, typ 1.20 V 25 C, the characteriser of every lab cell; delay at
table point [3][3]: input slew 0.3294 ns, load index_2[3] x drive 2), beside
`celab_alarm_1` (views/celab13_typ_1p20V_25C.lib, load index_2[3]) and the
kit's `sg13g2_dlhq_1` (its typ Liberty):

| cell | sites | load at [3][3] | SET_B->Q rise | RESET_B->Q fall | RESET_B->Q_N rise | SET_B->Q_N fall | leakage | input C |
|---|---|---|---|---|---|---|---|---|
| celab_alarm_2 | 11 | 0.1296 pF | 0.366 ns | 0.451 ns | 0.366 ns | 0.450 ns | 311.0 pW | 0.00654 pF |
| celab_alarm_1 | 6 | 0.0648 pF | 0.344 ns | 0.441 ns | 0.344 ns | 0.443 ns | 167.0 pW | 0.00340 pF |
| sg13g2_dlhq_1 (kit Liberty) | 17 | 0.0648 pF | GATE->Q 0.420 / 0.396 ns, D->Q 0.444 / 0.388 ns | | | | 368.5 pW | D 0.00228 pF |

The x2 latch drives twice the load (the Liberty grid's load axis is scaled by
the drive, as the kit's `_2` cells) in 2-6 % more time than `celab_alarm_1`
takes for half of it; it leaks 1.9 x and loads each input with 1.9 x the
capacitance. The figures are the Liberty's own: `cell_rise`/`cell_fall` row 4
column 4, `cell_leakage_power` and pin `capacitance` of cell `celab_alarm_2` in
`build/lib13al/celab13_typ_1p20V_25C.lib`.

## Measured status (this layout, 11 sites)

| check | command | result |
|---|---|---|
| build | `tclsh bin/celab build celab_alarm_2` | built |
| kit DRC | `tclsh bin/celab drc celab_alarm_2` | `DRC celab_alarm_2 0` |
| LVS | `tclsh bin/celab lvs celab_alarm_2` | `klayout=match netgen=match` |
| template | `tclsh bin/celab check celab_alarm_2` | `CHECK celab_alarm_2 11 pass` |
| function | `tclsh bin/celab sim celab_alarm_2` | pass: `celab_alarm_2.seq` at typ and slow |
| grade | `tclsh bin/celab grade celab_alarm_2 cells/celab_alarm_2/celab_alarm_2.tcl` | `GRADE celab_alarm_2 pass sites=11 ref=11` (drc 0, abut 0 beside kit inv_1/nand2_1 in N, FS, FN, S rows) |
| cases | `tclsh bin/celab grade-all celab_alarm_2 tests/cases/celab_alarm_2` | larger: area; drc_spacing: drc M1.b; lvs_short: lvs; lvs_width: lvs; pin_missing: template; swap_set_reset: lvs (netlists don't match) |

Files: `celab_alarm_2.tcl` (generator), `celab_alarm_2.cdl` (reference
schematic), `celab_alarm_2.v` (Verilog model), `bench/celab_alarm_2.seq`
(bench sequence); its Liberty spec is `celab_alarm_2` in tcl/celab/charseq.tcl.
