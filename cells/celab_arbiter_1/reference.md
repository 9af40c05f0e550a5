# celab_arbiter_1 — how the staff reference is drawn (staff notes; the assignment is README.md)

## What the cell does

Two cross-coupled 2-input NANDs:

    Q_N = !(A & Q)        Q = !(B & Q_N)

`A` and `B` are two racing request lines, both low when idle. The first one to
rise pulls its own NAND's output low, and that low output holds the other
NAND's output high, so the later input is locked out. `Q = 1` means **A came
first**, `Q = 0` means **B came first**.

| A | B | before | Q | Q_N | meaning |
|---|---|---|---|---|---|
| 0 | 0 | any | 1 | 1 | idle (both outputs high: not a decision) |
| 1 | 0 | any | 1 | 0 | A won |
| 0 | 1 | any | 0 | 1 | B won |
| 1 | 1 | A won | 1 | 0 | holds |
| 1 | 1 | B won | 0 | 1 | holds |
| 1 | 1 | idle, both rose together | ? | ? | race: metastable, mismatch decides |

**Idle = both low = Q = Q_N = 1.** This is the plain NAND latch; no output
stage is added, so a reader of the arbiter must treat `Q = Q_N = 1` as "no
decision yet" and read the winner only when `Q != Q_N`. If one input falls
while the other stays high, the one still high owns the latch (row 3 or 2).

When `A` and `B` rise within a few picoseconds of each other the latch may
hang near VDD/2 for a while before it falls one way (metastability). The
Verilog model cannot predict that: for two inputs changing in the same
simulation instant its answer depends on the order in which the simulator
applies them (Icarus: the order of the assignments; in the bench it gave
`Q=1`). The bench drives that step and never samples it.

| pin | direction | meaning |
|---|---|---|
| `A` | input | request A (left pad) |
| `B` | input | request B (right pad) |
| `Q` | output | 1 = A first (right NAND output) |
| `Q_N` | output | 1 = B first (left NAND output) |
| `VDD`, `VSS` | inout | rails (template) |

Devices (`celab_arbiter_1.cdl`): 4 PMOS W = 1.12 um, 4 NMOS W = 0.74 um, all
L = 0.13 um (template x1 widths).

## Layout (6 sites, 2.88 x 3.78 um; reference two `sg13g2_nand2_1` = 8 sites)

One NMOS and one PMOS Activ strip, mirror-symmetric about the cell centre:

    NMOS  Q_N | A | n1 | Q(fb) | VSS | Q_N(fb) | n2 | B | Q
    PMOS  VDD | A | Q_N | Q(fb) | VDD | Q_N(fb) | Q | B | VDD

- The two NANDs share the middle VSS and VDD columns (one column saved).
- Each series stack has its **input next to the output** and the feedback
  gate next to VSS. KLayout LVS does not swap series transistors: the CDL
  lists `MN0 Q_N A net1`, `MN1 net1 Q VSS`, `MN2 Q B net2`, `MN3 net2 Q_N VSS`
  in that order, and both LVS tools (KLayout and netgen) match it.
- Cross-coupling in the band between the devices on Metal1 only: the left
  output runs on a high track to the right feedback gate's contact (placed
  high, Cnt.e from the PMOS Activ); the right output runs on a low track to the
  left feedback gate's contact (placed low, Cnt.e from the NMOS Activ). The
  shared VSS/VDD columns stop one Metal1 space short of these tracks.
- Every x position derives from Cnt.c/Cnt.f/gate length/M1.b/Gat.b; the
  mirror axis sits half a Gat.b space past the left feedback pad, which is
  what fixes the width (2.58 um of Activ, fits 6 sites).
- Generator: `::celab::nandpair::draw` in `celab_arbiter_1.tcl` (shared
  with `celab_srpuf_1` and `celab_alarm_1`, which source this file).

### Symmetry

The devices of the two halves are mirror images (same W/L, same contact
columns, same pads), so neither side is favoured by drawing. The routing is
not perfectly mirrored (one cross track high, one low). Magic's extraction
(`ext2spice cthresh 0`, `build/ext/celab_arbiter_1/celab_arbiter_1_pex.spice`,
sum of every capacitor on the net) gives `Q` 1.119 fF and `Q_N` 1.116 fF,
`A` and `B` 0.413 fF each; drain/source areas of mirrored devices are equal.
A fair arbiter needs this: a systematic bias
shifts the time difference at which the arbiter is 50/50 away from zero.

## Template reminder

Width a whole number of 0.48 um sites, height 3.78 um, boundary 189/4, rails,
NWell, ties and pSD from `celab::util::begin`/`finish`; every number from
`tech/celab.tcl`; pins on Metal1 in the band between the devices.

## What the grader checks

1. `tclsh bin/celab build celab_arbiter_1`
2. `tclsh bin/celab drc celab_arbiter_1` — kit KLayout DRC, 0 errors
3. `tclsh bin/celab lvs celab_arbiter_1` — KLayout LVS and netgen both match
4. `tclsh bin/celab check celab_arbiter_1` — template
5. abutment with kit cells (`checks/abut.py`)
6. `tclsh bin/celab sim celab_arbiter_1` — extracted netlist vs the Verilog
   model on `bench/celab_arbiter_1.seq` (idle, A first, B first, hold,
   hand-over, a same-instant race that is driven but not sampled)
7. area: **target <= 6 sites** (staff reference; two kit NAND2s are 8)

## Measured status (this layout)

| check | result |
|---|---|
| sites | 6 |
| `bin/celab drc` | `DRC celab_arbiter_1 0` |
| `bin/celab lvs` | `klayout=match netgen=match` |
| `bin/celab check` | `CHECK celab_arbiter_1 6 pass` |
| `checks/abut.py` | `ABUT celab_arbiter_1 0` |
| Magic `drc(full)` (`drc check`, `drc listall why`) | no errors |
| `bin/celab sim` | pass, typ and slow corners |

Files: `celab_arbiter_1.tcl`, `celab_arbiter_1.cdl`, `celab_arbiter_1.v`
(kit-style model with the UDP `celab_udp_nandlatch`),
`bench/celab_arbiter_1.seq`.

## Devices painted, not placed with the kit's generators (yet)

The transistors of this reference are still painted by `celab::util`
(`gate`, `dcont`), not placed with `magic::gencell sg13g2::sg13_lv_nmos` /
`sg13_lv_pmos` as issue 11 asks. Why: the cross-coupled NAND pair's output link runs over the NMOS top from the output column to the PMOS output column, right above the shared stack node n1 (no contact there in the painted layout). A `sg13_lv_nmos nf 4` generator cell puts a contact and Metal1 on n1 and n2, which that link would short to the output; the link would have to move into the band, where the two cross-coupling tracks and both input pads already are. The site count of a
generator-built version was not measured (UNMET.md); the painted one is
measured by `bin/celab check`.

