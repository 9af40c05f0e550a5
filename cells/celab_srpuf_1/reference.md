# celab_srpuf_1 — how the staff reference is drawn (staff notes; the assignment is README.md)

## What the cell does

Two cross-coupled 2-input NANDs whose inputs are both `RESET_B`:

    Q = !(RESET_B & Q_N)        Q_N = !(RESET_B & Q)

While `RESET_B` is low both outputs are forced high. When `RESET_B` rises
both NANDs switch on in the same instant from the same state, the pair sits
on its balance point and falls to `Q=1,Q_N=0` or `Q=0,Q_N=1` as the
**mismatch of its devices** decides. That value is the chip's bit: random
from chip to chip, mostly repeatable on one chip (the same cell releases the
same way, except the few cells whose mismatch is near zero — noise decides
those, which is why PUF bits need error correction). The same happens at
power-up with `RESET_B` already high.

| RESET_B | Q | Q_N | meaning |
|---|---|---|---|
| 0 | 1 | 1 | reset / evaluate precharge (not a bit) |
| 0 -> 1 | b | !b | bit `b` set by device mismatch |
| 1 | b | !b | holds |

**Model choice (deterministic):** `celab_srpuf_1.v` cannot know a chip's
mismatch. It settles to the parameter `INIT` (default `1'b0`: `Q = 0`,
`Q_N = 1`) on every rising `RESET_B` and at time 0, so gate-level simulation
is reproducible. Override per instance (`celab_srpuf_1 #(.INIT(1'b1)) u (...)`)
to model a measured chip. The bench (`bench/celab_srpuf_1.seq`) samples only
the reset steps; the release steps are driven and not sampled, because the
extracted netlist has no mismatch and its bit is set by whatever parasitic
asymmetry is left, not by the model.

| pin | direction | meaning |
|---|---|---|
| `RESET_B` | input, active low | reset (both outputs 1); its rising edge evaluates the bit |
| `Q` | output | the bit |
| `Q_N` | output | its complement (after release) |
| `VDD`, `VSS` | inout | rails (template) |

## Layout (6 sites, 2.88 x 3.78 um)

The same symmetric NAND pair as `celab_arbiter_1` (`::celab::nandpair::draw`),
left output `Q`, right output `Q_N`:

    NMOS  Q | RESET_B | n1 | Q_N(fb) | VSS | Q(fb) | n2 | RESET_B | Q_N
    PMOS  VDD | RESET_B | Q | Q_N(fb) | VDD | Q(fb) | Q_N | RESET_B | VDD

The two `RESET_B` pads are joined by a Metal2 strap (Via1 at the top of each
pad, Metal2 0.20 um high across the cell) because the two output straps cut
the band on Metal1. The pin `RESET_B` is the lower part of the left pad
(Metal1, below the Via1).

### Symmetry argument

- Every device of one half has its mirror image in the other (MP0/MP3,
  MP1/MP2, MN0/MN2, MN1/MN3 in the CDL): same W, L, contact columns,
  drain/source areas (extracted `ad`/`as` equal), same gate pads.
- The only drawn asymmetry is the cross-coupling: `Q` to the right feedback
  gate on a high track, `Q_N` to the left one on a low track. Extracted
  (`ext2spice cthresh 0`, sum of all capacitors on the net): `Q` 1.15589 fF,
  `Q_N` 1.15592 fF.
- How much that residual bias is worth, measured with ngspice on the
  extracted netlist (typ, 1 fF loads): the nominal pair falls to `Q=1`;
  widening the one feedback NMOS that pulls `Q` down (`MN1`) from 0.74 to
  0.76 um (+2.7 %) already flips it to `Q=0`, and a one-finger skew (1.48 um)
  does so by a wide margin. So the drawn imbalance is smaller than a 2.7 %
  device skew — far below the random mismatch of minimum devices, which is
  what is meant to decide the bit. With the bench's 64.8 fF loads on both
  outputs the resolution is slow: 3 ns after a release `Q`/`Q_N` were at
  0.96/0.24 V (still resolving); that is metastability, expected in a
  balanced pair, and the reason the bench does not sample those steps.

A student who wants a *deterministic* bit (a test chip's reference cell)
adds one finger to one feedback device; a PUF cell must stay mirror-exact.

## What the grader checks

1. `tclsh bin/celab build celab_srpuf_1`
2. `tclsh bin/celab drc celab_srpuf_1` — kit KLayout DRC, 0 errors
3. `tclsh bin/celab lvs celab_srpuf_1` — KLayout LVS and netgen both match
4. `tclsh bin/celab check celab_srpuf_1` — template
5. abutment with kit cells (`checks/abut.py`)
6. `tclsh bin/celab sim celab_srpuf_1` — reset steps of the sequence
7. area: **target <= 6 sites**
8. by hand (not automated): the halves are mirror images — review the
   layout plot and the extracted `ad/as` and net capacitances as above.

## Measured status (this layout)

| check | result |
|---|---|
| sites | 6 |
| `bin/celab drc` | `DRC celab_srpuf_1 0` |
| `bin/celab lvs` | `klayout=match netgen=match` |
| `bin/celab check` | `CHECK celab_srpuf_1 6 pass` |
| `checks/abut.py` | `ABUT celab_srpuf_1 0` |
| Magic `drc(full)` | no errors |
| `bin/celab sim` | pass (reset steps), typ and slow |
| `bin/celab grade celab_srpuf_1 <staff .tcl>` | `GRADE celab_srpuf_1 pass sites=6 ref=6` |

Known limit: the Metal2 strap crosses the whole cell at y 1.655..1.855 um and
blocks Metal2 over it for the router.

Files: `celab_srpuf_1.tcl` (sources `../celab_arbiter_1/celab_arbiter_1.tcl`),
`celab_srpuf_1.cdl`, `celab_srpuf_1.v`, `bench/celab_srpuf_1.seq`.

## Devices painted, not placed with the kit's generators (yet)

The transistors of this reference are still painted by `celab::util`
(`gate`, `dcont`), not placed with `magic::gencell sg13g2::sg13_lv_nmos` /
`sg13_lv_pmos` as issue 11 asks. Why: the same NAND pair as celab_arbiter_1 (see its notes): the generator's contact on the shared stack nodes n1/n2 sits under the output link. The site count of a
generator-built version was not measured (UNMET.md); the painted one is
measured by `bin/celab check`.

