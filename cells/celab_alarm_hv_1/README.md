# celab_alarm_hv_1 — sticky alarm latch at 3.3 V, thick-oxide devices, its own row — assignment

## Task

Draw the cell `celab_alarm_hv_1` on the **3.3 V row template** (the `hv_*` values
of `tech/celab.tcl`, section "celab_alarm_hv_1"): one row, **4.62 um** high, a
whole number of **0.48 um** sites (LEF `SITE celab_hv_site`), with the kit's
thick-oxide devices `sg13_hv_nmos` / `sg13_hv_pmos` placed by their device
generators, and wire them yourself. The cell does **not** abut the kit's
1.2 V `sg13g2_stdcell` rows: it sits in rows (or a region) of its own site and
abuts only cells of the same template. Supply 3.3 V (slow corner 3.0 V).

It is the alarm flag of `celab_alarm_1` for a block on the 3.3 V supply (an IO
ring or a sensor that must keep its state where the 1.2 V core is not trusted):
once set it stays set until reset.

    Q = !(SET_B & Q_N)        Q_N = !(RESET_B & Q)

| SET_B | RESET_B | Q | Q_N | meaning |
|---|---|---|---|---|
| 0 | 1 | 1 | 0 | set: alarm raised |
| 1 | 0 | 0 | 1 | reset: alarm cleared |
| 1 | 1 | Q | Q_N | hold (sticky) |
| 0 | 0 | 1 | 1 | **both low: Q = Q_N = 1** (set wins on Q, Q_N is not the complement) |

**Both low.** A plain NAND latch: with both inputs low both outputs are 1.
When the inputs go high again, **the input released last decides**;
both released in the same instant is a race (the bench drives it and never
samples it). Model (`celab_alarm_hv_1.v`), schematic (`celab_alarm_hv_1.cdl`)
and bench (`bench/celab_alarm_hv_1.seq`) follow this table.

## The 3.3 V row template

`celab::util::begin celab_alarm_hv_1 $sites 1` draws it (the cell's name is in
`T(hv_cells)`); `celab::util::finish` adds the pSD strips, the boundary, the
VDD/VSS pins and one **ThickGateOx** (44/0) rectangle over the whole row.
Every value is in `tech/celab.tcl` with its rule:

| what | value | rule (SG13G2_os_layout_rules.pdf) |
|---|---|---|
| row height `hv_row_h` | 4.62 um (11 Metal1 tracks) | sum of the rows below |
| site `hv_site_w` | 0.48 um | Metal2 pitch, as CoreSite |
| rails | Metal1 0.44 um, VSS at y 0, VDD at y 4.62 | as the 1.2 V template |
| gate length `hv_gate_l` | 0.45 um (NMOS and PMOS) | Gat.a3 0.45 (Gat.a4 PFET 0.40) |
| NMOS Activ bottom `hv_ndiff_y1` | 0.58 um | tie pSD 0.18 + pSD.j1 0.40 |
| NWell bottom `hv_nwell_y1` | 1.94 um | NMOS Activ top + NW.d1 0.62 |
| PMOS Activ `hv_pdiff_y1..y2` | 2.56..4.04 um | NWell + NW.c1 0.62 |
| pSD over the PMOS `hv_psd_p_y1..y2` | 2.16..4.44 um | pSD.i1 0.40 around the PMOS gates |
| ntap Activ `hv_ntap_y1..y2` | 4.47..4.77 um | pSD.d1 0.03 above the pSD strip |
| NWell top / past the edge | 5.39 um / 0.62 um | NW.e1 0.62 around the ntap |
| ThickGateOx | x -0.27..w+0.27, y -0.42..5.04 | TGO.a 0.27 past the tie Activ |
| Activ to the cell edge `hv_activ_x_margin` | >= 0.105 um | half of Act.b 0.21 |

Stack order (graded by LVS): in each NMOS series stack the input device
(`SET_B` / `RESET_B`) sits next to the output and the feedback device (the other
output) next to VSS, as the reference netlist `celab_alarm_hv_1.cdl` has it. KLayout's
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

Pin names and directions must be exactly these; the function is
`celab_alarm_hv_1.v` and the reference netlist `celab_alarm_hv_1.cdl` (eight
`sg13_hv_*` devices, W 0.74 / 1.48 um, L 0.45 um). Every signal pin needs a
Metal1 shape on which a Via1 with its Metal1 enclosure fits (0.21 x 0.29 um or
more) and 0.09 um2 of Metal1 (M1.d).

## Size target

The staff reference is **8 sites** (3.84 x 4.62 um). The same width grades
`pass`, fewer sites `pass-smaller`, more sites `fail`.

## What to hand in

One file, as for every lab (`celab_alarm_hv_1.tcl`, `.mag` or `.gds`): a
generator defines the namespace `::celab::celab_alarm_hv_1` with `variable
sites` and a proc `::celab::celab_alarm_hv_1::draw` whose first drawing
command is `::celab::util::begin celab_alarm_hv_1 $sites 1`. A `.mag` may have
only `sg13_hv_nmos_*`, `sg13_hv_pmos_*` and `dantenna_*` subcells, handed in
beside it.

## Commands a generator may use

As in every lab (Tcl's safe core; Magic `box paint erase label port`; the
`celab::util::` helpers `begin rect sites um pin gate dcont pcont wire
tie_contacts via1 place`), except the device generators: in this cell only
`magic::gencell sg13g2::sg13_hv_nmos`, `sg13g2::sg13_hv_pmos` (the same
parameters as the 1.2 V devices; `l` at least 0.45 um for the NMOS, 0.40 um
for the PMOS) and `sg13g2::dantenna`. The 1.2 V `sg13_lv_nmos` / `sg13_lv_pmos`
are refused here (a thin gate oxide does not stand 3.3 V), as the thick-oxide
devices are refused in the 1.2 V cells. Use `viasrc 0 viadrn 0 viagate 0`
and, for a series stack, one device with `nf 2` or more and `conn_gates 0`
(the generator contacts every shared diffusion: keep your wiring off it).

## Check your own work

```
tclsh bin/celab grade celab_alarm_hv_1 path/to/your/celab_alarm_hv_1.tcl     # or .mag / .gds
```

The steps are those of every lab: intake, build, template (against the 3.3 V
template, with the ThickGateOx strip), DRC (the kit's `run_drc.py`, no rule
switched off), abutment (the same DRC with your cell beside **itself only**
in normal, mirrored and flipped 4.62 um rows), LVS (KLayout and netgen),
simulation of the extracted netlist against the Verilog model at 3.3 V 25 C
(`cornerMOShv.lib` `mos_tt`) and 3.0 V 125 C (`mos_ss`), and area.

## Skeleton

A minimal generator that builds and is graded (it fails at LVS: its devices
are not wired yet). Save it as `celab_alarm_hv_1.tcl`, then add your devices
and wiring:

```tcl
namespace eval ::celab::celab_alarm_hv_1 {
    variable sites 8   ;# your width in 0.48 um sites
}

proc ::celab::celab_alarm_hv_1::draw {} {
    variable sites
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    # the 3.3 V frame: rails, NWell, ties (finish adds pSD, ThickGateOx, boundary, VDD/VSS pins)
    set w [begin celab_alarm_hv_1 $sites 1]
    # devices: the kit's thick-oxide generators; place puts a device's Activ corner at x y
    set dev [list l $T(hv_gate_l) nf 1 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0]
    magic::gencell sg13g2::sg13_hv_nmos MN0 w $T(hv_nmos_w) {*}$dev
    place MN0 0.30 $T(hv_ndiff_y1)
    magic::gencell sg13g2::sg13_hv_pmos MP0 w $T(hv_pmos_w) {*}$dev
    place MP0 0.30 $T(hv_pdiff_y1)
    # ... your devices and wiring: rect poly|m1 x1 y1 x2 y2, pcont x y, wire ...
    pin RESET_B 0.12 1.43 0.42 1.73 input
    pin SET_B 1.00 1.43 1.30 1.73 input
    pin Q 1.88 1.43 2.18 1.73 output
    pin Q_N 2.76 1.43 3.06 1.73 output
}
```

How the staff reference is drawn: `datasheet.md` (section "How the staff reference is drawn").
