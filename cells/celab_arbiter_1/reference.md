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

The transistors are the kit's device generators: one `sg13_lv_nmos` and one
`sg13_lv_pmos`, each `nf 4` with separate gates (`conn_gates 0`), `viasrc
viadrn viagate 0`, no gate contacts of their own (`topc 0 botc 0`), placed by
`celab::util::place` with the Activ (2.34 um, five contact columns at the
generator's 0.51 um pitch) centred in the cell; `celab::util::finish`
flattens them. Mirror-symmetric about the cell centre:

    NMOS  Q_N | A | n1 | Q(fb) | VSS | Q_N(fb) | n2 | B | Q
    PMOS  VDD | A | Q_N | Q(fb) | VDD | Q_N(fb) | Q | B | VDD

- The two NANDs share the middle VSS and VDD columns (one column saved).
- Each series stack has its **input next to the output** and the feedback
  gate next to VSS. KLayout LVS does not swap series transistors: the CDL
  lists `MN0 Q_N A net1`, `MN1 net1 Q VSS`, `MN2 Q B net2`, `MN3 net2 Q_N VSS`
  in that order (unchanged), and both LVS tools match it.
- The generator contacts every finger boundary, so the stack nodes n1 and n2
  carry a contact. The NMOS is generated with `diffcov 0`
  (`T(pair_ndiffcov)`): every NMOS column gets the generator's minimum, one
  0.16 um cut centred on the 0.74 um Activ (Metal1 y 0.88..1.04), and each
  output link (end NMOS column to the strap down from the PMOS output column)
  runs on Metal1 one M1.b above them (y 1.22..1.38), over n1/n2. n1's and
  n2's one-cut Metal1 is below M1.d (0.09 um2): it is extended down over the
  Activ to the minimum area. The PMOS contacts stop `T(pair_ptrim)` = 0.02 um
  short of full coverage at each end (`diffcov` computed from it), so that the
  high cross track (y 1.81..1.97) keeps M1.b to them.
- Cross-coupling in the band on Metal1 only: the left output's strap runs on
  a high track to the right feedback gate's contact (placed high, Cnt.e from
  the PMOS Activ); the right output's strap on a low track to the left
  feedback gate's contact (placed low, Cnt.e from the NMOS Activ). The two
  feedback pads sit one Gat.b (0.18) apart across the mirror axis; each output
  strap (0.21 um wide: a Via1 fits the output pin on it) one M1.b left of the
  left landing (mirrored on the right), narrowed to 0.16 above the pin band to
  keep M1.b from the generator's VDD column Metal1 (which is 0.05 wider than
  its cuts on each side); each input pin one M1.b outside the strap.
- The middle VSS column's Metal1 rises to one M1.b under the low cross track,
  as the VDD column's ends one M1.b over the high track, so that both cross
  tracks see the same rail metal (balances `Q` and `Q_N`, see Symmetry).
- No Metal2 in the cell. Pins: `A`, `B` 0.26 x 0.41 um, `Q`, `Q_N`
  0.21 x 0.41 um, all Metal1 (y 1.56..1.97).
- Generator: `::celab::nandpair::draw` in `celab_arbiter_1.tcl`;
  `celab_srpuf_1` and `celab_alarm_1` carry their own copy of it (a
  submission is one file).

### Symmetry

The devices of the two halves are mirror images (same W/L, same contact
columns, same pads), so neither side is favoured by drawing; the extracted
`ad/as` of mirrored devices are equal. The routing is not perfectly mirrored
(one cross track high, one low). Magic's extraction (`ext2spice cthresh 0`,
`build/ext/celab_arbiter_1/celab_arbiter_1_pex.spice`, sum of every capacitor
on the net) gives `Q` 1.212 fF and `Q_N` 1.211 fF, `A` and `B` 0.451 fF each
(the painted layout of main: 1.119 / 1.116 fF, 0.413 fF). Without the VSS
column's rise (below) it was 1.188 / 1.207 fF: the high track ran one M1.b
under the VDD column's Metal1, the low track 0.38 um over the VSS column's. A fair arbiter
needs this: a systematic bias shifts the time difference at which the
arbiter is 50/50 away from zero; `tclsh bin/celab bits celab_arbiter_1`
(`reports/bits_celab_arbiter_1.md`) shows that a one-finger skew still
decides the bit on either side at both corners.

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
| `bin/celab grade celab_arbiter_1 cells/celab_arbiter_1/celab_arbiter_1.tcl` | `GRADE celab_arbiter_1 pass sites=6 ref=6` (abutment array clean) |
| Magic `drc(full)` (`drc check`, `drc listall why`) | no errors |
| `bin/celab sim` | pass, typ and slow corners |
| worst delay, typ, index [3][3] (`bin/celab lib -corners typ_1p20V_25C`) | A->Q cell_fall 0.444 ns (painted layout of main: 0.443 ns) |

The race (A and B together) gets two bench steps, the edge step unsampled,
then `resolved`; the bench injects `T(sim_resolve_na)` 300 nA into `Q`. With
one 3 ns step this drawing read `Q_N` 0.2151 V at mos_ss, 0.9 mV inside the
0.216 V limit, and a balanced srpuf_1 pair 0.217 to 0.230 V (outside): the
bench was deciding by the layout's parasitic bias, not by whether it
resolves. After two steps it reads 2e-5 V (`bin/celab sim`,
build/sim/celab_arbiter_1/slow, step s13).

Files: `celab_arbiter_1.tcl`, `celab_arbiter_1.cdl`, `celab_arbiter_1.v`
(kit-style model with the UDP `celab_udp_nandlatch`),
`bench/celab_arbiter_1.seq`.
