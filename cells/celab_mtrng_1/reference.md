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
| equaliser MN3/MP3 | 0.70 | 0.70 | as wide as the room for its gate pad below/above it allows (NW.d, M1.b to the rails) |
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

One NMOS row and one PMOS row, left to right (lower case = gate, upper case =
contact column):

    NMOS  VSS clk CLK_N | QD b VSS a B  clk   A b VSS a Q
    PMOS  VDD clk CLK_N | QD b VDD a B clk_n  A b VDD a Q

The core (`QD` ... `Q`) is mirror-symmetric about the equaliser gate, with
`A` and `B` swapped: dummy ↔ buffer, left latch inverter ↔ right latch
inverter, and the same device sizes, contact positions and side track (A's
Metal2 to the buffer gate and B's Metal2 to the dummy gate run at the same
height). The CLK inverter sits outside the core at the left end. The `CLK`
Metal2 track (below the NMOS row) and the `CLK_N` Metal2 track (above the
PMOS row) are extended to the core's right edge so that both halves lie
under the same clock wiring.

The one place the mirror cannot hold is the cross-coupling: `A` must reach
the left latch gate and `B` the right one, so the two wires cross over the
equaliser. They cross **on the same middle track**, `A` on Metal2 and `B` on
Metal1 under it (A's strap is on Metal2 through the band for that), equally
far from the equaliser's `CLK` poly end cap below and `CLK_N` end cap above.
A first version put `A` and `B` on two different band tracks; the extraction
then showed `A` coupled 0.176 fF to `CLK` and `B` 0.171 fF to `CLK_N`
(opposite edges: a built-in bias). With the shared track, Magic's extraction
(`bin/celab extract`, `_pex.spice`) gives:

| coupling | to A | to B |
|---|---|---|
| CLK | 0.151 fF | 0.166 fF |
| CLK_N | 0.140 fF | 0.086 fF |

so `A` is kicked by about -0.01 fF x VDD and `B` by about -0.08 fF x VDD when
`CLK` falls: a residual bias towards `B = 0`, `A = 1`. In the noise-free
ngspice run of the extracted cell this residue decides every resolution the
same way. In silicon, mismatch of the 0.30 um devices (tens of mV) is far
larger than this kick; finding and removing the last 0.08 fF is a good
extension exercise (open point).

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

## Devices painted, not placed with the kit's generators (yet)

The transistors of this reference are still painted by `celab::util`
(`gate`, `dcont`), not placed with `magic::gencell sg13g2::sg13_lv_nmos` /
`sg13_lv_pmos` as issue 11 asks. Why: not analysed in this change (its latch devices are 0.30/0.42 um wide with matched, mirrored halves). The site count of a
generator-built version was not measured (UNMET.md); the painted one is
measured by `bin/celab check`.

