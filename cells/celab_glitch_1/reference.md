# celab_glitch_1 — how the staff reference is drawn (staff notes; the assignment is README.md)

## What the cell does

A positive-edge D flip-flop without reset: `Q = D` sampled at the rising
edge of `CLK` (kit port names; logically a kit `sg13g2_dfrbp_1` without
`RESET_B` and `Q_N`). Static: both latches hold with the clock stopped
either way.

It is a **canary**: placed beside ordinary flops on the same data path and
clock, it is the first to capture wrongly when VDD dips. A design compares
its `Q` with an ordinary flop's `Q` (or with a known pattern on `D`);
a mismatch flags a supply dip (glitch attack or brown-out) before ordinary logic
misbehaves.

| pin | direction | meaning |
|---|---|---|
| `D` | input | data (drives the source of the master pass device: give it an x1 or stronger driver) |
| `CLK` | input | clock, rising edge captures |
| `Q` | output | captured data (kit x1 output inverter) |
| `VDD`, `VSS` | inout | rails (template) |

## Schematic (`celab_glitch_1.cdl`, 14 devices)

- `CN = !CLK`: MN0/MP0 (0.42/0.64).
- **Master, ratioed write**: `D` reaches node `MW` through **one NMOS pass
  device** MN3 (0.42, gate `CN`, open while `CLK = 0`). `M = !MW` through
  MN4/MP4 (0.74/0.64, NMOS-heavy: low trip point). Keeper: MP1 (0.30,
  `M -> MW` pull-up, unclocked) and the stack MN1/MN2 (0.42, pull-down,
  clocked by `CLK`, so it is off while the master is open).
- **Slave**: transmission gate MN5/MP5 (`M -> S`, open while `CLK = 1`),
  weak keeper MN6/MP6 (0.30, L = 1.00, `S = !Q`), output inverter
  MN7/MP7 (0.74/1.12, `Q = !S`).

## Sizing argument (measured)

Why this is supply-sensitive where a slower ordinary flop is not: a longer
channel or a narrower device scales a gate's delay by a constant factor at
every VDD (a previous draft with L = 0.26 um data devices was 1.6x slower
than nominal at every supply, delay x1.90 from 1.20 to 0.90 V against x1.92
nominal). Here the 1 reaches `MW` only through an NMOS used as a source
follower: its gate is at VDD, its source rises with `MW`, and body effect
raises its threshold as `MW` rises. It has to lift `MW` over the master
inverter's trip point before `CLK` rises; its overdrive at that point,
VDD − V(trip) − Vth(body), shrinks with VDD on two counts, so the capture time of a 1
grows much faster than ordinary logic's as VDD falls, and near
VDD ≈ Vth(body) + V(trip) the write stops: the 1 is not captured at all.
(Writing a 0 is an ordinary strong NMOS pull-down against the small keeper
PMOS, so D fall is not the canary edge.)

Bench: `bench/sweep.sh` (schematic level, ngspice, kit PSP models, tt,
25 C; `bench/canary.inc` = this cell's CDL as ngspice X lines,
`bench/ff.inc` = the reference flop). Master transparent (`CLK = 0`), ideal
`D` edges, delay `D -> M` at 50 %. Reference ("nominal"): a static C2MOS
master-slave flop with the kit-sized data path (NMOS 0.42 / PMOS 0.64,
L = 0.13, clocked feedback, no ratioed fight). Worst edge of each flop:

| VDD (tt) | canary D rise (ps) | x vs 1.20 V | nominal worst (ps) | x vs 1.20 V | canary D fall (ps) |
|---|---|---|---|---|---|
| 1.20 | 273 | 1.00 | 129 | 1.00 | 97 |
| 1.10 | 478 | 1.75 | 152 | 1.18 | 112 |
| 1.00 | 969 | 3.55 | 187 | 1.45 | 136 |
| 0.95 | 1485 | 5.45 | 211 | 1.63 | 154 |
| 0.90 | 2409 | 8.84 | 242 | 1.87 | 179 |
| 0.85 | 4131 | 15.2 | 283 | 2.19 | 215 |
| 0.80 | no capture (MW stays at 0.40 V after 4.9 ns) | — | 340 | 2.63 | — |

Signoff corner (ss, 125 C, 1.08 V): canary D rise 555 ps, nominal 194 ps.

Reading it: with a capture window of 0.40 ns between `D` and `CLK` (the
lab's glitch bench lead time), the canary misses a 1 after a dip of 0.1 V
(478 ps at 1.10 V), while the nominal flop still makes it at 0.80 V
(340 ps). The canary's setup time at nominal supply is about 2x an ordinary
flop's (D -> M); measured through the glitch bench (two kit buffers, to a
settled `Q`) it is 0.513 ns against the kit `dfrbp_1` path's 0.200 ns at tt
and 0.996 against 0.327 ns at ss (`reports/bits_celab_glitch_1.md`); that is
the price of the alarm.

## Supply dip against a kit capture path (graded, `tests/bits.test`)

`tclsh bin/celab bits celab_glitch_1` writes `reports/bits_celab_glitch_1.md`
(extracted netlist with C; bench in `tcl/celab/bits.tcl`, values `glitch_*` in
`tech/celab.tcl`). Two paths from ideal `D` sources: `buf_1 -> buf_1 ->`
this cell, and `buf_1 -> buf_1 -> sg13g2_dfrbp_1`; each `D` leads `CLK` by 1.5x
that path's own no-dip setup time; each path's supply dips by the same depth
with the same shape, from before the `D` ramps until the tail after `CLK`.
The whole depth x width grid (0.02 .. 0.70 V in 0.02 V steps, three tails)
runs in one ngspice process per corner, the corners side by side. The
threshold of a path is the shallowest depth at which its `Q` loses the 1.
Result of the last run (copied from the report; the report is the source):

| corner | dip width ns (tail after CLK) | canary threshold V | reference threshold V | canary first |
|---|---|---|---|---|
| mos_tt 1.20 V 25 C | 1.019 (0.2) | 0.100 | 0.200 | yes |
| mos_tt 1.20 V 25 C | 1.319 (0.5) | 0.100 | 0.200 | yes |
| mos_tt 1.20 V 25 C | 1.819 (1.0) | 0.100 | 0.200 | yes |
| mos_ss 1.08 V 125 C | 1.744 (0.2) | 0.080 | 0.160 | yes |
| mos_ss 1.08 V 125 C | 2.044 (0.5) | 0.080 | 0.160 | yes |
| mos_ss 1.08 V 125 C | 2.544 (1.0) | 0.080 | 0.160 | yes |

No path reads 1 again at any depth past its threshold.

Why the earlier draft (slave keeper L = 0.50) looked non-monotone (typ,
1.0 ns tail: lost the 1 at 0.17-0.30 V, "kept" it at 0.35-0.52 V): its
slave never took the 0 of the first capture within the 1 ns clock pulse, so
`Q` sat at 1 before the capturing edge and a "kept 1" was no capture at all.
Under these dips the master was left undecided at the
edge (`MW` and `M` both near mid-rail of the low supply, seen in the
waveforms of a hand run of the same deck). At middle depths it settled to `M = 1`, which then slowly
wrote `S` and `Q` fell (a loss); at deeper dips both nodes sat low until
the supply came back, and the returning supply resolved the master to
`MW = 1` (keeper pull-up `MP1` gate at a low `M`), so `M = 0` and the stale
`Q = 1` stayed. The bench now checks that both `Q` hold the first 0
before every dip, and the keeper is L = 1.00.

## Known limit: slow clock edges at the fast corner

The Liberty characterisation (`tclsh bin/celab lib`, see `views/README.md`) found that
at fast_1p32V_m40C the cell does not capture a 0 when `CLK` rises with a 1.263 ns slew
into the smallest load: while `CN` falls slowly, the master pass device and the
slave transmission gate are open together, and the slave's old value is written back into the master.
The Liberty therefore limits `CLK` `max_transition` at that corner to the slew below
(0.6408 ns), and a placed design must respect it. A student who wants
to improve on the reference can remove this overlap (a faster local `CN`, or a clocked
slave keeper); the grader does not test it.

Measured again for the generator-built layout (branch i11g): the characteriser
(0.2 ns time step, `T(char_tstep)`) now loses the 0 already at 0.6408 ns into
1 fF, so its Liberty would say `max_transition 0.3294` at the fast corner. The
same decks (`arc0_CLK_Q_0/1` of `bin/celab lib` at fast_1p32V_m40C) run with a
10 ps step and nothing else changed capture the 0 and the 1 at all 49 slew x
load points (to 2.5074 ns CLK slew), for this layout and for the painted one:
the limit is the characteriser's time step at slow edges, not the cell's
(reported to the lead; the characteriser is not changed on this branch). In
the block (`make block`, OpenSTA at fast_1p32V_m40C on its SPEF) the canary's
`CLK` slew is 0.026 ns, under either limit.

## Layout (15 sites, 7.20 um; kit `dfrbp_1` is 29)

Every transistor is the kit's device generator (`magic::gencell
sg13g2::sg13_lv_nmos` / `sg13_lv_pmos`, `conn_gates 0`, `viasrc/viadrn/viagate 0`,
`topc 0 botc 0`), one generator cell per width and length, Act.b apart; no
device is painted. Lower case = gate, upper case = contact column:

    NMOS  CN clk VSS m X1 clk MW cn D | M clk S | M mw VSS s Q | VSS q S
          (0.42 nf 4)                  (0.42)    (0.74 nf 2)    (0.30, L 1.0)
    PMOS  CN clk VDD | VDD m MW | VDD mw M cn S | VDD s Q | VDD q S
          (0.64)       (0.30)     (0.64 nf 2)     (1.12)    (0.30, L 1.0)

The PMOS `M` and `S` columns stand over the slave pass device's, the
keeper's columns over the keeper's; the output PMOS stands 0.03 um right of
its NMOS (Gat.d to the master inverter gate that rises past it). The stack
node `X1` gets a contact from the generator (one cut, its Metal1 extended to
M1.d); nothing is wired to it.

Wiring is Metal1 and GatPoly only (no Via1, no Metal2), pins on Metal1:

- `CLK`: a GatPoly runner under the NMOS row (Gat.d above the substrate tie)
  joins the three NMOS CLK gates (MN0, MN2, MN5); the 0.42 um NMOS stand on
  it, their Activ raised so that the other gates' end caps keep Gat.b. The
  runner cannot pass under the 0.74 um master/output NMOS (raised, its top
  would be 0.30 um from the NWell, NW.d 0.31), so the slave pass device sits
  next to the master strip and the 0.74 um strip after it. The clock
  inverter's gate runs straight up to MP0; the `CLK` pin is a pad on it.
- `CN`: the clock inverter strap, a Metal1 track to a pad left of the `MW`
  strap, then a GatPoly line through the band, under the `MW` and `M`
  straps, to the pass device gate MN3 (up from the NMOS) and the slave PMOS
  gate MP5 (down from the PMOS).
- `M`: a GatPoly line over the `CN` pad joins the keeper gates (MN1 from
  below, MP1 from above) and runs under the `MW` strap to a pad; Metal1 from
  there to the `M` strap. The two NMOS `M` columns (slave pass device,
  master inverter) are joined by a Metal1 track under the NMOS row (M1.e
  0.22 um from the rail).
- `MW`: the strap from the NMOS column to the MP1 column and up to a pad over
  the PMOS row; a GatPoly runner over the PMOS row (Gat.d below the NWell
  tie) to the MP4 gate and to the MN4 gate, which rises through the band and
  the PMOS row. The PMOS under the runners are lowered so their end caps keep
  Gat.b below them; MP1 and the keeper PMOS, whose gates stand beside the two
  pads over the PMOS row, lower still.
- `S`: the slave strap, Metal1 to a pad on the output inverter gate (NMOS
  and PMOS gates joined through the band); the keeper's `S` columns are
  strapped at the right end and joined to the output inverter gate by a
  second runner over the PMOS row, from a pad over the keeper PMOS column.
- `Q`: its strap (the `Q` pin, Via1 wide) and Metal1 to a pad on the keeper
  gate.
- `D`: the pass device's outer column, up into the band under the `M` pad.

The band tracks follow from the rules (Cnt.e, Gat.b, M1.b from the rows and
from each other), not from per-cell values; the values of `tech/celab.tcl`
it reads are the template's and `glitch_*` (device sizes), `m1_space_run`.
The CDL lists the keeper stack in drawn order (VSS – MN1 – X1 – MN2 – MW):
KLayout LVS does not swap series devices.

## Grading

    tclsh bin/celab build celab_glitch_1
    tclsh bin/celab drc celab_glitch_1     # DRC celab_glitch_1 0
    tclsh bin/celab lvs celab_glitch_1     # klayout=match netgen=match
    tclsh bin/celab check celab_glitch_1   # template: pass, 15 sites
    tclsh bin/celab sim celab_glitch_1     # bench/celab_glitch_1.seq, pass at typ and slow (extracted, with C)

- DRC 0 in the kit deck and Magic `drc(full)` 0 as a second opinion
  (`drc style drc(full)`, `drc check`, `drc listall why`).
- A student's variant passes the canary part only if its own sweep
  (`bench/sweep.sh` on its sizes) shows the D-rise delay growing clearly
  faster than the nominal flop's from 1.20 to 0.90 V **and** the cell still
  passes `bin/celab sim` at the slow corner (a canary that fires at signoff
  is useless).
- Things to get right: the slave keeper must lose to the master inverter
  through the pass gate, and quickly (with a 0.30 um master PMOS the
  extracted flop failed at tt and ss; hence 0.64; with the keeper at
  L = 0.50 it still held `S` at 0.56 V against the master (tt operating
  point), `Q` fell 1.3 ns after `CLK` and a 1 ns clock pulse wrote nothing:
  hence L = 1.00, CLK -> Q fall 0.53 ns tt / 0.76 ns ss extracted from the
  painted layout); the keeper
  pull-down must be clocked, or it fights the write of a 1 directly.

## From the kit's generators (issue 11): site count both ways

No device of this reference is painted. Measured with `tclsh bin/celab check
celab_glitch_1`:

| layout | devices | wiring | sites |
|---|---|---|---|
| painted (`celab::util` `gate`/`dcont`, main at commit b09937f) | painted, contact columns shared across width steps | four horizontal Metal2 tracks (CLK, Q, M, CN), Via1 gate pads | 16 |
| generator-built (this reference) | `magic::gencell` | Metal1 and GatPoly only | 15 |

The devices alone, placed with the generators in their rows and not wired
(`tests/cases/forms/celab_glitch_1/gencell_variant.tcl`), also build in 15
sites and not in 14 (`devices need 7.020 um > 6.72 um`): a generator shares a
contact column only between devices of one width and length, so each width
step costs an Act.b gap. The wired reference's NMOS row ends at 6.93 um, its
top `S` pad at 6.93 um, so with the 0.12 um margin it needs 7.05 um: 15 sites.
