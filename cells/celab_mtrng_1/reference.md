# celab_mtrng_1 — how the staff reference is drawn (staff notes; the assignment is README.md)

## What the cell does

Two cross-coupled inverters hold nodes `A` and `B`. A transmission gate
between `A` and `B` (NMOS gated by `CLK`, PMOS gated by `CLK_N` from a local
inverter) is the **equaliser**:

- `CLK = 1`: the gate shorts `A` to `B`; the latch sits at its trip point
  (about VDD/2, 0.60 V at tt 1.20 V). `Q` is mid-rail: **not a logic value**.
- `CLK` falls: the short opens and the latch falls to 0 or 1 on thermal noise
  and device mismatch. `Q = !A` holds that bit until `CLK` rises again.

`Q` is taken through an inverter from `A`; an identical **dummy inverter**
hangs on `B` (output `QD`, unused) so both nodes carry the same load.

| pin | direction | meaning |
|---|---|---|
| `CLK` | input | 1 = equalise (reset), falling edge = resolve |
| `Q` | output | random bit, valid while `CLK = 0` |
| `VDD`, `VSS` | inout | rails (template) |

Devices (`celab_mtrng_1.cdl`, all L = 0.13 um):

| devices | NMOS W | PMOS W | why |
|---|---|---|---|
| latch inverters MN2/MP2, MN4/MP4 | 0.30 | 0.42 | weak, so the equaliser wins; 0.30 is the least Activ that takes a contact (Cnt.a + 2 Cnt.c); 0.42/0.30 puts the trip point near VDD/2 |
| Q buffer MN5/MP5 and dummy MN1/MP1 | 0.30 | 0.42 | same as the latch: equal load on A and B, and they share the latch's rail contacts |
| equaliser MN3/MP3 | 0.70 | 0.70 | wide, so that it holds A = B against the latch at every corner (sizing argument below) |
| CLK inverter MN0/MP0 | 0.50 | 0.70 | drives the equaliser PMOS gate |

Width: 12 sites (5.76 um). No kit cell does this; for scale, `dlhq_1` is 17.

## Sizing argument (measured)

The equaliser must hold `A = B` against the latch's positive feedback: in the
differential mode the latch gain `gm` must lose against the equaliser
conductance. An NMOS-only equaliser (1.0 um) fails at the sf corner (the trip point
rises to about 0.69 V and the NMOS passes it badly; A and B stayed 0.24 V apart at 1.08 V), so
the equaliser is a full transmission gate. `bench/celab_mtrng_1_eq.sp`
(schematic level) starts A and B 0.4 V apart with `CLK` high and reads
`v(A) - v(B)` at 1.0 ns and 1.9 ns; with the sizes above:

| corner, VDD | at 1.0 ns | at 1.9 ns |
|---|---|---|
| tt 1.20 | 0.25 mV | 0.005 mV |
| tt 1.08 | 4.8 mV | 0.8 mV |
| ss 1.20 | 9.7 mV | 2.6 mV |
| ss 1.08 | 60 mV | 56 mV (barely decaying: the weakest corner) |
| sf 1.08 | 1.3 mV | 0.16 mV |
| fs 1.08 | 0.66 mV | 0.03 mV |

For comparison, x1 latch inverters (0.74/1.12) against a 0.74 um NMOS-only
equaliser lose even at tt 1.20 V: A and B stayed 0.48 V apart. The NMOS-only
figure for sf quoted above is with the final latch sizes and a 1.0 um NMOS.

## Floor plan and symmetry

The transistors are the kit's device generators (`sg13_lv_nmos` /
`sg13_lv_pmos`, separate gates, `viasrc viadrn viagate 0`, `topc botc 0`),
four NMOS/PMOS pairs in a row, each its own Activ, Act.b apart (lower case =
gate, upper case = contact column):

    NMOS  VSS clk CLK_N | QD b VSS b A | A' clk   B' | B a VSS a Q
    PMOS  VDD clk CLK_N | QD b VDD b A | A' clk_n B' | B a VDD a Q

CLK inverter (`nf 1`), dummy + left latch inverter (`nf 2`), equaliser
(`nf 1`, W 0.70, its own columns `A'`, `B'`), right latch inverter + Q buffer
(`nf 2`). The core (`QD` ... `Q`) is mirror-symmetric about the equaliser
gate with `A` and `B` swapped: dummy <-> buffer, left latch inverter <->
right latch inverter, same devices and contact positions.

**No Metal2 in the cell.** Every wire is Metal1 or GatPoly:
- Outputs are Metal1 straps from the NMOS to the PMOS contact column; `A` is
  joined to `A'` (and `B` to `B'`) by Metal1 at both device rows.
- Cross-coupling: the gates of the left pair (dummy, left latch inverter,
  both `B`) are one GatPoly line that runs right under the `A`/`A'` straps to
  a contact under the `B'` strap; the gates of the right pair (`A`) one that
  runs left under `B`/`B'` to a contact under the `A'` strap. Each line runs
  along one edge of its pad and clears the other pad by Gat.b, in the band
  between the equaliser's gate end caps (its gates do not enter the band).
- `CLK`: the CLK inverter's gate runs down to a GatPoly runner under the
  NMOS row (`T(mtrng_clk_y1)`, Gat.d above the ptap) that reaches the
  equaliser NMOS gate; `CLK_N`: the inverter's output strap goes up to a
  GatPoly contact over its PMOS on a runner over the PMOS row
  (`T(mtrng_ckn_y2)`) that reaches the equaliser PMOS gate. Both runners
  continue to the core's right edge, so that both halves lie over/under the
  same clock wiring. The latch NMOS/PMOS rows sit Gat.b + Gat.c from the
  runners (NMOS 0.71..1.01, PMOS 2.65..3.07); the equaliser NMOS starts
  pSD.j 0.30 above the tie pSD (0.48..1.18), its PMOS ends pSD.i 0.30 below
  the PMOS pSD top (2.60..3.30).
- Pins `CLK` (on the CLK inverter gate, 0.21 x 0.43 um) and `Q` (on its
  strap, 0.21 x 0.43 um) are Metal1 in the band.

Magic's extraction (`bin/celab extract`, `_pex.spice`, sum of every
capacitor; A = `a_487_142#`, the net on the Q inverter's gate; B =
`a_359_106#`): A 1.405 fF and B 1.400 fF in total, and

| coupling | to A | to B |
|---|---|---|
| CLK | 0.042 fF | 0.081 fF |
| CLK_N | 0.057 fF | 0.049 fF |

so when `CLK` falls `A` is kicked by about +0.015 fF x VDD and `B` by about
-0.032 fF x VDD: a residual bias of 0.047 fF x VDD between the nodes (the
painted layout of main: 0.07). The skew bench (`tclsh bin/celab bits
celab_mtrng_1`, `reports/bits_celab_mtrng_1.md`) flips between 100 and
200 nA into A at typ and between 0 and 100 nA at mos_ss, and every offset
resolves; with no offset the extracted cell resolves to `Q = 1` at both
corners, as the painted one did.

One generator detail: the equaliser NMOS is made with `polycov
T(mtrng_tg_polycov)` = 99 (it draws no gate contact, so nothing drawn
changes). With the default 100, Magic's generator cell name (a 30-bit hash
of the parameter values, `magic::get_gencell_hash`) came out the same as the
latch NMOS's (`w 0.30 nf 2`) and one cell silently replaced the other (seen:
the equaliser extracted as a 0.30 um two-finger device).

## Verilog model (`celab_mtrng_1.v`)

Kit style (specify block with `$width` checks and a notifier). A real TRNG
bit is random; the model is **deterministic** so that gate-level simulation
is reproducible:

- `SEED == 0` (default): every resolution gives `RESOLVE`, default `1'b1`,
  which is what the extracted layout resolves to in ngspice at typ and slow.
- `SEED != 0`: bit 0 of `$random(seed)` per falling edge (IEEE 1364 defines
  `$random`, so every simulator gives the same sequence).
- `CLK = 1` gives `Q = x` (mid-rail); a timing violation gives `x`.

`bench/celab_mtrng_1.seq` (format of `tcl/celab/sim.tcl`): power-up, reset
(equalise), release, hold, a second cycle and a long equalise; `Q` is
sampled only with `CLK = 0`.

## Grading

    tclsh bin/celab build celab_mtrng_1
    tclsh bin/celab drc celab_mtrng_1     # DRC celab_mtrng_1 0
    tclsh bin/celab lvs celab_mtrng_1     # klayout=match netgen=match
    tclsh bin/celab check celab_mtrng_1   # template: pass, 12 sites
    tclsh bin/celab sim celab_mtrng_1     # pass at typ and slow (extracted, with C)

- DRC 0 in the kit deck, and Magic `drc(full)` 0 as a second opinion
  (`drc style drc(full)`, `drc check`, `drc listall why`).
- Internal nodes carry no labels (the template check allows labels on pins
  only), so the extraction names A/B by position: A is the node on the Q
  inverter's gate.
- LVS in both tools. No series stacks in this cell, so the stack-order rule
  of KLayout LVS does not bite; the equaliser's source/drain are swappable.
- Symmetry: reviewers compare the two halves of the core (see above) and the
  A/B coupling table from your own extraction; a bias well under 0.1 fF
  scores full marks.

## Measured status (this layout)

| check | result |
|---|---|
| sites | 12; the same generator with `variable sites 11` grades `GRADE celab_mtrng_1 pass-smaller sites=11 ref=12` (DRC alone and abutted, both LVS, sim; the reference keeps the lab target of 12) |
| `bin/celab drc` | `DRC celab_mtrng_1 0` |
| `bin/celab lvs` | `klayout=match netgen=match` |
| `bin/celab check` | `CHECK celab_mtrng_1 12 pass` |
| Magic `drc(full)` | no errors |
| `bin/celab sim` | pass at typ and slow |
| `bin/celab grade celab_mtrng_1 <staff .tcl>` | `GRADE celab_mtrng_1 pass sites=12 ref=12` |
| worst delay, typ, index [3][3] (`bin/celab lib -corners typ_1p20V_25C`) | CLK->Q cell_rise 0.701 ns (painted layout of main: 0.607 ns) |

The clock-to-Q delay of this cell is its resolution time from the
equalised point, which grows as the drawn imbalance between A and B shrinks
(0.047 fF x VDD here, 0.07 in the painted layout).
