# celab_alarm_2 — sticky alarm latch, x2 drive (active-low set and reset) — assignment

## Task

Draw the cell `celab_alarm_2` on the celab13 template (docs/lab0.md): one row, 3.78 um high, a whole number of 0.48 um sites, abutting the kit's `sg13g2_stdcell` rows. Place the transistors with the kit's device generators and wire them yourself.

A tamper/fault alarm flag: once set it stays set until reset. The latch of
`celab_alarm_1` with every device doubled, to drive a wide alarm net.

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
(`celab_alarm_2.v`), schematic (`celab_alarm_2.cdl`) and bench
(`bench/celab_alarm_2.seq`) all follow this table.

| pin | direction | meaning |
|---|---|---|
| `SET_B` | input, active low | raise the alarm (left pad) |
| `RESET_B` | input, active low | clear the alarm (right pad) |
| `Q` | output | alarm flag |
| `Q_N` | output | complement (except both-low) |
| `VDD`, `VSS` | inout | rails (template) |

Devices (reference `celab_alarm_2.cdl`): two NAND2, each input driving two
gate fingers: PMOS W 1.00 um, NMOS W 0.74 um, L 0.13 um, 16 transistors. Each
NAND's series stacks keep the input next to the output and the feedback
device next to VSS, each stack with its own middle node (as the CDL).

Stack order (graded by LVS): in each NMOS series stack the input device
(`SET_B` / `RESET_B`) sits next to the output and the feedback device (the other
output) next to VSS, as the reference netlist `celab_alarm_2.cdl` has it. KLayout's
LVS does not swap series devices and this lab accepts this order only: a
latch stacked the other way is logically right but fails LVS, and the
report says that your stack order differs.

## Pins

| pin | direction |
|---|---|
| `RESET_B` | input |
| `SET_B` | input |
| `Q` | output |
| `Q_N` | output |
| `VDD`, `VSS` | inout (the template's rails) |

Pin names and directions must be exactly these; the function is `celab_alarm_2.v` (Verilog model) and the reference netlist is `celab_alarm_2.cdl`.

## Size target

The staff reference is **11 sites** (5.28 x 3.78 um). The same width grades `pass`, fewer sites `pass-smaller`, more sites `fail`.

## What to hand in

One file, in one of three forms:

- **`celab_alarm_2.tcl`, a generator (the usual form).** It defines the namespace
  `::celab::celab_alarm_2` with `variable sites` and a proc `::celab::celab_alarm_2::draw`
  whose first drawing command is `::celab::util::begin celab_alarm_2 $sites 1`. The
  grader runs it in a safe interpreter inside Magic, then calls
  `celab::util::finish` itself (pSD strips, boundary, VDD/VSS pins, and the
  device subcells flattened into the cell). Numbers come from the template
  array `T(...)` (`tech/celab.tcl`), which the generator may read.
- **`celab_alarm_2.mag`, a Magic layout** of the cell `celab_alarm_2`. Its only subcells may
  be the kit's device generator cells (`sg13_lv_nmos_*`, `sg13_lv_pmos_*`,
  `dantenna_*`, as `magic::gencell` makes them); hand each in beside the
  `.mag` as Magic's `writeall` saves it. The grader makes every such subcell
  again from its saved parameters with the kit's generator (an edited
  subcell fails the build) and flattens it.
- **`celab_alarm_2.gds`**, one top cell named `celab_alarm_2` with its prBoundary on 189/4,
  no kit standard cell inside (a copied or renamed kit cell fails the build).

## Commands a generator may use

- Tcl's safe core: `proc set expr if for foreach while list lindex lappend
  lassign string format dict array namespace return error catch ...`
  (no `exec open file source socket interp load package after vwait ...`).
- Magic: `box paint erase label port`.
- The kit's device generators:
  `magic::gencell sg13g2::sg13_lv_nmos <name> <parameter value> ...`, the same
  for `sg13g2::sg13_lv_pmos` and `sg13g2::dantenna`. Parameters allowed: `w l
  nf m topc botc viasrc viadrn viagate conn_gates doports diffcov polycov
  poverlap doverlap full_metal ccols` (MOS; `w` 0.15..20 um, `l` 0.13..10 um,
  `nf` 1..32, `m` 1..8) and `w l nx ny doports vias` (diode). Use
  `viasrc 0 viadrn 0 viagate 0`: the kit's default (100) adds Metal2 pads
  that fail the Metal2 rules in a cell this small; `guard` is not allowed (a
  guard ring does not fit a row). A series stack is one device with `nf 2`
  (or more) and `conn_gates 0`: its gates are separate and the fingers share
  diffusion; the generator also puts a contact on the shared diffusion, so
  keep your wiring off it.
- The template helpers `celab::util::` `begin rect sites um pin gate dcont
  pcont wire tie_contacts via1 place` (`tcl/celab/util.tcl`; `place <name> x
  y ?N|FN|FS?` moves a generated device so that its Activ's lower-left corner
  is at x, y in um and returns that Activ box).

Any other command is refused: the build row says `refused: <cmd> is not
allowed in a submission (allowed: ...)`.

Limits: 10 s of generator Tcl and 2,000,000 Tcl commands, 400 devices,
1..200 sites, 60 s for any Magic run of the grader.

## Check your own work

```
tclsh bin/celab grade celab_alarm_2 path/to/your/celab_alarm_2.tcl     # or .mag / .gds
```

It rebuilds your file in `build/grade/celab_alarm_2/<file>/`, runs, in order,
intake, build, template (`checks/template_check.py`), DRC (the kit's
`run_drc.py`, no rule switched off), abutment (the same DRC with your cell beside kit cells and itself in normal, mirrored and flipped rows), LVS (the kit's KLayout LVS and Magic
extraction + netgen against the lab's reference netlist: series devices
must be stacked in an order the lab accepts), simulation of the extracted
netlist against the Verilog model at the typical and slow corners, and
area. It prints one row per check with its reason, writes `report.md` and a
picture `celab_alarm_2.png` there, and ends with
`GRADE celab_alarm_2 fail|pass|pass-smaller sites=<yours> ref=<reference>`.

## What the grade means

- `fail`: a check failed (the first failing check and its reason are in the
  table), or the cell is wider than the staff reference.
- `pass`: every check passed and the cell is as wide as the reference.
- `pass-smaller`: every check passed with fewer sites than the reference.


## Skeleton

A minimal generator that builds and is graded (it fails at LVS: its devices are not wired yet). Save it as `celab_alarm_2.tcl`, then add your devices and wiring:

```tcl
namespace eval ::celab::celab_alarm_2 {
    variable sites 11   ;# your width in sites
}

proc ::celab::celab_alarm_2::draw {} {
    variable sites
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    # the template frame: rails, NWell, ties (finish adds pSD, boundary, VDD/VSS pins)
    set w [begin celab_alarm_2 $sites 1]
    # devices: the kit's generators; place puts a device's Activ corner at x y
    set dev [list l $T(gate_l) nf 1 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0]
    magic::gencell sg13g2::sg13_lv_nmos MN0 w $T(nmos_w) {*}$dev
    place MN0 0.30 $T(ndiff_y1)
    magic::gencell sg13g2::sg13_lv_pmos MP0 w $T(pmos_w) {*}$dev
    place MP0 0.30 [expr {$T(pdiff_y2) - $T(pmos_w)}]
    # ... your devices and wiring: rect poly|m1 x1 y1 x2 y2, pcont x y, wire ...
    pin RESET_B 0.12 $T(pin_y1) 0.38 $T(pin_y2) input
    pin SET_B 0.60 $T(pin_y1) 0.86 $T(pin_y2) input
    pin Q 1.08 $T(pin_y1) 1.34 $T(pin_y2) output
    pin Q_N 1.56 $T(pin_y1) 1.82 $T(pin_y2) output
}
```

How the staff reference is drawn: `datasheet.md` (section "How the staff reference is drawn").
