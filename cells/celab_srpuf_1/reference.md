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

The devices are the kit's device generators, as in `celab_arbiter_1` (one
`sg13_lv_nmos` and one `sg13_lv_pmos`, `nf 4`, `conn_gates 0`, NMOS one
centred cut per column with the output links on Metal1 above the contacted
stack nodes n1/n2; see `cells/celab_arbiter_1/reference.md`). The stack
order is unchanged (input `RESET_B` next to the output), so is the CDL.

The two `RESET_B` pads are joined by a Metal2 strap (one Via1 at the top of
each pad, Metal2 0.20 um high across the cell, y 1.725..1.925 in the GDS): the pin
`RESET_B` is the whole left pad, 0.26 x 0.41 um of Metal1 (y 1.56..1.97), its
Via1 inside it.

**Why the strap is still Metal2 (issue 11 asks for Metal1).** Each output's
Metal1 runs from its end NMOS column (the link) up the strap into its PMOS
column, and the left output path, the PMOS VDD column above the left pad and
the cell edge enclose the left `RESET_B` pad (the right one likewise); under
the NMOS the middle VSS column runs down to the rail. A Metal1 path from one
input pad to the other has to cross an output or a supply net whatever the
width, and GatPoly cannot cross the feedback gates in the band. What remains
is GatPoly under a device row, as `celab_mtrng_1` does for its clocks:
`tests/cases/forms/celab_srpuf_1/metal1_variant.tcl` is this drawing with the
Metal2 strap replaced by a GatPoly runner under the NMOS row (y 0.22..0.35,
Gat.d above the ptap) joining the two input gates, the NMOS raised to 0.71 um
so that the feedback gates' end caps keep Gat.b from the runner. Measured
(`tclsh bin/celab grade celab_srpuf_1
tests/cases/forms/celab_srpuf_1/metal1_variant.tcl`, and built in place of
the reference: `bin/celab lvs` klayout=match netgen=match; `bin/celab sim`
was recorded as passing at typ and slow, measured again on branch i11m1 it
fails the slow corner's release step, `Q_N` 0.218 V, see below): 6 sites, and
the kit DRC fails **NW.d**, 3 errors: the raised NMOS Activ top (1.45 um) is 0.30 um from the NWell
(1.75 um), 0.01 um short of 0.31. More sites do not help (the shortfall is in
height), so with the template's NWell edge no width of this floor plan wires
`RESET_B` without Metal2 at the CDL's NMOS width.

**Measured again (issue 11, branch i11m1): the runner with NMOS W 0.73 um.**
0.73 um is the widest NMOS the runner leaves (bottom 0.71, top 1.44 = the
NWell edge 1.75 − NW.d 0.31). Built in place of the reference with the four
NMOS of the CDL at 0.73 um (GatPoly and Metal1 only, 6 sites):
`bin/celab drc` 0 errors, `bin/celab lvs` klayout=match netgen=match,
`bin/celab check` pass, but `bin/celab sim` **fails at the slow corner**:
after the release step `Q_N` is at 0.230 V and `Q` at 0.865 V, 3 ns after
`RESET_B` rises, against the `resolved` bounds 0.216 / 0.864 V (0.2 / 0.8 of
1.08 V); typ passes. The W 0.74 variant above fails the same step with
`Q_N` 0.218 V (besides NW.d). This reference passes it with `Q_N` 0.210 V
and `Q` 0.883 V: a margin of 0.006 V.

That margin comes from the layout's parasitic asymmetry, not from the
devices (ngspice on this reference's extracted netlist, slow deck of
`bin/celab sim`, edited capacitors): with the `RESET_B` coupling of `Q`
(0.241 fF) set equal to that of `Q_N` (0.238 fF) the step gives `Q_N`
0.217 V (fail); with every `Q`/`Q_N` capacitor pair (to `RESET_B`, `VDD`,
`VSS`) set to its mean, 0.221 V (fail). So the bench's injected imbalance
(`T(sim_resolve_na)` 300 nA into `Q`) resolves a mirror-exact pair at
mos_ss only when the layout's own bias points the same way; a better
balanced layout, as the Metal1-only ones are (extracted `Q` 1.155 fF, `Q_N`
1.156 fF), fails it. Settled since: the race now gets two bench steps (the release
step unsampled, then `resolved`), and the W 0.73 variant built in place of
the reference with the CDL's NMOS at 0.73 um passes `bin/celab sim` at typ
and slow (`Q_N` 2e-5 V at mos_ss, measured). The reference still keeps the
Metal2 strap: a Metal1-only drawing needs the NMOS at 0.73 um (NW.d), a
change of the lab's netlist that every answer drawn to 0.74 um would then
fail in LVS (netgen compares W within 1 %).

### Symmetry argument

- Every device of one half has its mirror image in the other (MP0/MP3,
  MP1/MP2, MN0/MN2, MN1/MN3 in the CDL): same W, L, contact columns,
  drain/source areas (extracted `ad`/`as` equal), same gate pads.
- The only drawn asymmetry is the cross-coupling: `Q` to the right feedback
  gate on a high track, `Q_N` to the left one on a low track. Extracted
  (`ext2spice cthresh 0`, sum of all capacitors on the net): `Q` 1.252 fF,
  `Q_N` 1.250 fF (the painted layout of main: 1.15589 / 1.15592 fF; before
  the VSS column's Metal1 was raised to mirror the VDD column's over the
  other cross track, as in `celab_arbiter_1`: 1.248 / 1.225 fF).
  `tclsh bin/celab bits celab_srpuf_1`: the unskewed pair falls to `Q=1` at
  typ after 3.02 ns (painted: 3.13 ns) and is still unresolved at mos_ss (so
  was the painted one), and a one-finger skew of either half decides the bit
  both ways at both corners (`reports/bits_celab_srpuf_1.md`).
- How much that residual bias was worth in the painted layout of main,
  measured with ngspice on the extracted netlist (typ, 1 fF loads; not
  measured again on the generator layout): the nominal pair falls to `Q=1`;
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
| Magic `drc(full)` | no errors |
| `bin/celab sim` | pass (reset steps), typ and slow |
| `bin/celab grade celab_srpuf_1 <staff .tcl>` | `GRADE celab_srpuf_1 pass sites=6 ref=6` (abutment array clean) |
| worst delay, typ, index [3][3] | RESET_B->Q cell_rise 0.344 ns (painted: 0.344 ns) |

Known limit: the Metal2 strap crosses the whole cell at y 1.725..1.925 um (x 0.225..2.655) and
blocks Metal2 over it for the router.

Files: `celab_srpuf_1.tcl` (its own copy of `::celab::nandpair::draw`),
`celab_srpuf_1.cdl`, `celab_srpuf_1.v`, `bench/celab_srpuf_1.seq`.
