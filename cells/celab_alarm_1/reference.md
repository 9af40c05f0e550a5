# celab_alarm_1 — how the staff reference is drawn (staff notes; the assignment is README.md)

## What the cell does

A tamper/fault alarm flag: once set it stays set until reset.

    Q = !(SET_B & Q_N)        Q_N = !(RESET_B & Q)

| SET_B | RESET_B | Q | Q_N | meaning |
|---|---|---|---|---|
| 0 | 1 | 1 | 0 | set: alarm raised |
| 1 | 0 | 0 | 1 | reset: alarm cleared |
| 1 | 1 | Q | Q_N | hold (sticky) |
| 0 | 0 | 1 | 1 | **both low: Q = Q_N = 1** (set wins on Q, Q_N is not the complement) |

**Both low.** This is a plain NAND latch: with both inputs low both outputs
are 1. Read `Q` as the alarm (it is 1, i.e. "set dominant" for `Q`), but do
not use `Q_N` as its complement in that state. When the inputs go high again,
**the input released last decides**: `RESET_B` released first leaves the latch
set, `SET_B` released first leaves it reset; both released in the same
instant is a race (silicon: mismatch decides; the model's answer depends on
the simulator's event order; the bench drives it and never samples it). Model
(`celab_alarm_1.v`), schematic (`celab_alarm_1.cdl`) and bench
(`bench/celab_alarm_1.seq`) all follow this table.

| pin | direction | meaning |
|---|---|---|
| `SET_B` | input, active low | raise the alarm (left pad) |
| `RESET_B` | input, active low | clear the alarm (right pad) |
| `Q` | output | alarm flag |
| `Q_N` | output | complement (except both-low) |
| `VDD`, `VSS` | inout | rails (template) |

## Layout (6 sites, 2.88 x 3.78 um)

The symmetric NAND pair of `celab_arbiter_1` (`::celab::nandpair::draw`),
left NAND input `SET_B` / output `Q`, right NAND input `RESET_B` / output `Q_N`:

    NMOS  Q | SET_B | n1 | Q_N(fb) | VSS | Q(fb) | n2 | RESET_B | Q_N
    PMOS  VDD | SET_B | Q | Q_N(fb) | VDD | Q(fb) | Q_N | RESET_B | VDD

Input next to the output in each series stack; the CDL lists the stacks in
that order (KLayout LVS does not swap series devices; unchanged). The
transistors are the kit's device generators, drawn as in `celab_arbiter_1`
(one `sg13_lv_nmos` and one `sg13_lv_pmos`, `nf 4`, `conn_gates 0`; see
`cells/celab_arbiter_1/reference.md`). All routing and pins Metal1, no
Metal2 in the cell.

## What the grader checks

1. `tclsh bin/celab build celab_alarm_1`
2. `tclsh bin/celab drc celab_alarm_1` — kit KLayout DRC, 0 errors
3. `tclsh bin/celab lvs celab_alarm_1` — KLayout LVS and netgen both match
4. `tclsh bin/celab check celab_alarm_1` — template
5. abutment with kit cells (`checks/abut.py`)
6. `tclsh bin/celab sim celab_alarm_1` — extracted netlist vs the model on
   the sequence: reset, hold, set, sticky hold, reset, both low, release in
   either order, a same-instant release (driven, not sampled), recovery
7. area: **target <= 6 sites** (kit `sg13g2_sdfbbp_1` with set and reset is 35,
   a bare NAND latch from two kit `nand2_1` is 8)

## Measured status (this layout)

| check | result |
|---|---|
| sites | 6 |
| `bin/celab drc` | `DRC celab_alarm_1 0` |
| `bin/celab lvs` | `klayout=match netgen=match` |
| `bin/celab check` | `CHECK celab_alarm_1 6 pass` |
| Magic `drc(full)` | no errors |
| `bin/celab sim` | pass, typ and slow (18 sampled steps) |
| `bin/celab grade celab_alarm_1 <staff .tcl>` | `GRADE celab_alarm_1 pass sites=6 ref=6` (abutment array clean) |
| worst delay, typ, index [3][3] | SET_B->Q_N cell_fall 0.444 ns (painted: 0.443 ns) |

Files: `celab_alarm_1.tcl` (its own copy of `::celab::nandpair::draw`),
`celab_alarm_1.cdl`, `celab_alarm_1.v`, `bench/celab_alarm_1.seq`.
