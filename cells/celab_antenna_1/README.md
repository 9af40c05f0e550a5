# celab_antenna_1 — antenna diode cell — assignment

## Task

Draw the cell `celab_antenna_1` on the celab13 template (docs/lab0.md): one row, 3.78 um high, a whole number of 0.48 um sites, abutting the kit's `sg13g2_stdcell` rows. Place the transistors with the kit's device generators and wire them yourself.

A router repairs an antenna violation (a long wire that collects charge
during plasma etch and stresses the thin gate oxide it drives) by adding a
diode on the net: the diode gives the charge a path to the substrate.
This cell is that diode: an N+ / p-substrate diode from pin `A` to **VSS**,
placed with the kit's `dantenna` device generator
(`magic::gencell sg13g2::dantenna`). It has no logic.

| pin | direction | meaning |
|---|---|---|
| `A` | input | the net to protect (the diode's N+ side) |
| `VDD`, `VSS` | inout | rails (template); the diode's P side is the substrate (VSS) |

Device (reference `celab_antenna_1.cdl`): one `dantenna` W 0.53 um x L 0.53 um
(area 0.2809 um2), the largest the generator's diode takes in the reference's
width: the generator draws its own P+ substrate ring around the diode (0.51 um
a side), whose bottom side may lie on the template's tie row. The grader
accepts the generator's `elc erc etc ebc` (0/1: contacts on the ring's left,
right, top, bottom side) besides `w l nx ny doports vias`; the reference sets
`ebc 0` so that the only contacts on the tie row are the template's, on the
kit's 0.48 um grid (others would clash with a neighbour's tie contacts on a
shared rail). The LEF gives `A` an `ANTENNADIFFAREA` equal to the diode's
Activ area, measured from your layout (`checks/antenna_diff.py`).

## Pins

| pin | direction |
|---|---|
| `A` | input |
| `B` | input |
| `Y` | output |
| `VDD`, `VSS` | inout (the template's rails) |

Pin names and directions must be exactly these; the function is `celab_antenna_1.v` (Verilog model) and the reference netlist is `celab_antenna_1.cdl`.

## Size target

The staff reference is **4 sites** (1.92 x 3.78 um). The same width grades `pass`, fewer sites `pass-smaller`, more sites `fail`.

## What to hand in

One file, in one of three forms:

- **`celab_antenna_1.tcl`, a generator (the usual form).** It defines the namespace
  `::celab::celab_antenna_1` with `variable sites` and a proc `::celab::celab_antenna_1::draw`
  whose first drawing command is `::celab::util::begin celab_antenna_1 $sites 1`. The
  grader runs it in a safe interpreter inside Magic, then calls
  `celab::util::finish` itself (pSD strips, boundary, VDD/VSS pins, and the
  device subcells flattened into the cell). Numbers come from the template
  array `T(...)` (`tech/celab.tcl`), which the generator may read.
- **`celab_antenna_1.mag`, a Magic layout** of the cell `celab_antenna_1`. Its only subcells may
  be the kit's device generator cells (`sg13_lv_nmos_*`, `sg13_lv_pmos_*`,
  `dantenna_*`, as `magic::gencell` makes them); hand each in beside the
  `.mag` as Magic's `writeall` saves it. The grader makes every such subcell
  again from its saved parameters with the kit's generator (an edited
  subcell fails the build) and flattens it.
- **`celab_antenna_1.gds`**, one top cell named `celab_antenna_1` with its prBoundary on 189/4,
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
  `nf` 1..32, `m` 1..8) and `w l nx ny doports vias elc erc etc ebc` (diode). Use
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
tclsh bin/celab grade celab_antenna_1 path/to/your/celab_antenna_1.tcl     # or .mag / .gds
```

It rebuilds your file in `build/grade/celab_antenna_1/<file>/`, runs, in order,
intake, build, template (`checks/template_check.py`), DRC (the kit's
`run_drc.py`, no rule switched off), abutment (the same DRC with your cell beside kit cells and itself in normal, mirrored and flipped rows), LVS (the kit's KLayout LVS and Magic
extraction + netgen against the lab's reference netlist: series devices
must be stacked in an order the lab accepts), simulation of the extracted
netlist against the Verilog model at the typical and slow corners, and
area. It prints one row per check with its reason, writes `report.md` and a
picture `celab_antenna_1.png` there, and ends with
`GRADE celab_antenna_1 fail|pass|pass-smaller sites=<yours> ref=<reference>`.

## What the grade means

- `fail`: a check failed (the first failing check and its reason are in the
  table), or the cell is wider than the staff reference.
- `pass`: every check passed and the cell is as wide as the reference.
- `pass-smaller`: every check passed with fewer sites than the reference.


## Skeleton

A minimal generator that builds and is graded (it fails at LVS: it has no diode yet). Save it as `celab_antenna_1.tcl`, then add your devices and wiring:

```tcl
namespace eval ::celab::celab_antenna_1 {
    variable sites 4   ;# your width in sites
}

proc ::celab::celab_antenna_1::draw {} {
    variable sites
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    # the template frame: rails, NWell, ties (finish adds pSD, boundary, VDD/VSS pins)
    set w [begin celab_antenna_1 $sites 1]
    # the diode: the kit's generator; place puts its Activ corner (the
    # corner of the substrate ring it draws around the diode) at x y
    # magic::gencell sg13g2::dantenna D0 w 0.45 l 0.45 nx 1 ny 1 doports 0 vias 0
    # place D0 ...
    pin A 0.80 $T(pin_y1) 1.12 $T(pin_y2) input
}
```

How the staff reference is drawn: `datasheet.md` (section "How the staff reference is drawn").
