# celab_glitch_1 — canary capture flop — assignment

## Task

Draw the cell `celab_glitch_1` on the celab13 template (docs/lab0.md): one row, 3.78 um high, a whole number of 0.48 um sites, abutting the kit's `sg13g2_stdcell` rows. Place the transistors with the kit's device generators and wire them yourself.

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

## Pins

| pin | direction |
|---|---|
| `CLK` | input |
| `D` | input |
| `Q` | output |
| `VDD`, `VSS` | inout (the template's rails) |

Pin names and directions must be exactly these; the function is `celab_glitch_1.v` (Verilog model) and the reference netlist is `celab_glitch_1.cdl`.

## Size target

The staff reference is **15 sites** (7.20 x 3.78 um). The same width grades `pass`, fewer sites `pass-smaller`, more sites `fail`.

## What to hand in

One file, in one of three forms:

- **`celab_glitch_1.tcl`, a generator (the usual form).** It defines the namespace
  `::celab::celab_glitch_1` with `variable sites` and a proc `::celab::celab_glitch_1::draw`
  whose first drawing command is `::celab::util::begin celab_glitch_1 $sites 1`. The
  grader runs it in a safe interpreter inside Magic, then calls
  `celab::util::finish` itself (pSD strips, boundary, VDD/VSS pins, and the
  device subcells flattened into the cell). Numbers come from the template
  array `T(...)` (`tech/celab.tcl`), which the generator may read.
- **`celab_glitch_1.mag`, a Magic layout** of the cell `celab_glitch_1`. Its only subcells may
  be the kit's device generator cells (`sg13_lv_nmos_*`, `sg13_lv_pmos_*`,
  `dantenna_*`, as `magic::gencell` makes them); hand each in beside the
  `.mag` as Magic's `writeall` saves it. The grader makes every such subcell
  again from its saved parameters with the kit's generator (an edited
  subcell fails the build) and flattens it.
- **`celab_glitch_1.gds`**, one top cell named `celab_glitch_1` with its prBoundary on 189/4,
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
tclsh bin/celab grade celab_glitch_1 path/to/your/celab_glitch_1.tcl     # or .mag / .gds
```

It rebuilds your file in `build/grade/celab_glitch_1/<file>/`, runs, in order,
intake, build, template (`checks/template_check.py`), DRC (the kit's
`run_drc.py`, no rule switched off), abutment (the same DRC with your cell beside kit cells and itself in normal, mirrored and flipped rows), LVS (the kit's KLayout LVS and Magic
extraction + netgen against the lab's reference netlist: series devices
must be stacked in an order the lab accepts), simulation of the extracted
netlist against the Verilog model at the typical and slow corners, and
area. It prints one row per check with its reason, writes `report.md` and a
picture `celab_glitch_1.png` there, and ends with
`GRADE celab_glitch_1 fail|pass|pass-smaller sites=<yours> ref=<reference>`.

## What the grade means

- `fail`: a check failed (the first failing check and its reason are in the
  table), or the cell is wider than the staff reference.
- `pass`: every check passed and the cell is as wide as the reference.
- `pass-smaller`: every check passed with fewer sites than the reference.


## Skeleton

A minimal generator that builds and is graded (it fails at LVS: its devices are not wired yet). Save it as `celab_glitch_1.tcl`, then add your devices and wiring:

```tcl
namespace eval ::celab::celab_glitch_1 {
    variable sites 15   ;# your width in sites
}

proc ::celab::celab_glitch_1::draw {} {
    variable sites
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    # the template frame: rails, NWell, ties (finish adds pSD, boundary, VDD/VSS pins)
    set w [begin celab_glitch_1 $sites 1]
    # devices: the kit's generators; place puts a device's Activ corner at x y
    set dev [list l $T(gate_l) nf 1 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0]
    magic::gencell sg13g2::sg13_lv_nmos MN0 w $T(nmos_w) {*}$dev
    place MN0 0.30 $T(ndiff_y1)
    magic::gencell sg13g2::sg13_lv_pmos MP0 w $T(pmos_w) {*}$dev
    place MP0 0.30 [expr {$T(pdiff_y2) - $T(pmos_w)}]
    # ... your devices and wiring: rect poly|m1 x1 y1 x2 y2, pcont x y, wire ...
    pin CLK 0.12 $T(pin_y1) 0.38 $T(pin_y2) input
    pin D 0.60 $T(pin_y1) 0.86 $T(pin_y2) input
    pin Q 1.08 $T(pin_y1) 1.34 $T(pin_y2) output
}
```

How the staff reference is drawn: `datasheet.md` (section "How the staff reference is drawn").
