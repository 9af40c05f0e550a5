# celab_alarm_hv_1 -- lab: sticky alarm latch at 3.3 V, thick-oxide devices.
# The function of celab_alarm_1: two cross-coupled 2-input NANDs,
#   Q = !(SET_B & Q_N),  Q_N = !(RESET_B & Q);
# SET_B low sets (Q=1, Q_N=0) and it stays set until RESET_B low clears it.
# Drawn on the 3.3 V row template (T(hv_*) in tech/celab.tcl: 4.62 um rows,
# ThickGateOx over the row): celab::util::begin gives a cell named in
# T(hv_cells) that frame. The eight transistors are two strips placed with the
# kit's thick-oxide generators (sg13_hv_nmos / sg13_hv_pmos, nf=4, separate
# gates), in the column order of celab_alarm_1:
#   NMOS  Q | SET_B | n1 | Q_N | VSS | Q | n2 | RESET_B | Q_N
#   PMOS VDD| SET_B | Q  | Q_N | VDD | Q | Q_N | RESET_B | VDD
# Each gate runs straight from the NMOS to the PMOS; the 1.24 um band between
# them (NW.d1 + NW.c1) holds the input pads, then the Q track, then the Q_N track.

namespace eval ::celab::celab_alarm_hv_1 {
    variable sites $::celab::T(hv_sites)   ;# width in 0.48 um HV sites
    variable pins  {SET_B RESET_B Q Q_N}    ;# signal pins
}

#-----------------------------------------------------------------------
# devices: the two kit thick-oxide strips, nf=4, on the HV template
#   w     cell width in um
# result: list {ax1 ax2}: the strips' Activ left and right edge in um
#-----------------------------------------------------------------------
proc ::celab::celab_alarm_hv_1::devices {w} {
    upvar #0 ::celab::T T
    # the generator's strip: 5 contact columns, 4 gates (Cnt.c, Cnt.a, Cnt.f)
    set pitch [expr {$T(cont) + 2 * $T(cont_gate_sp) + $T(hv_gate_l)}]
    set len [expr {2 * ($T(cont_activ_enc) + $T(cont) + $T(cont_gate_sp)) + 3 * $pitch + $T(hv_gate_l)}]
    if {$len + 2 * $T(hv_activ_x_margin) > $w + 1e-9} { error "celab_alarm_hv_1: strip $len um does not fit in $w um" }
    set ax1 [::celab::util::um [expr {($w - $len) / 2.0}]]
    set dev [list l $T(hv_gate_l) nf 4 conn_gates 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0]
    magic::gencell sg13g2::sg13_hv_nmos MN w $T(hv_nmos_w) {*}$dev
    set na [::celab::util::place MN $ax1 $T(hv_ndiff_y1)]
    magic::gencell sg13g2::sg13_hv_pmos MP w $T(hv_pmos_w) {*}$dev
    set pa [::celab::util::place MP $ax1 $T(hv_pdiff_y1)]
    foreach a [list $na $pa] {
        if {abs([lindex $a 2] - [lindex $a 0] - $len) > 1e-6} { error "celab_alarm_hv_1: generator strip is not $len um long: $a" }
    }
    return [list $ax1 [::celab::util::um [expr {$ax1 + $len}]]]
}

#-----------------------------------------------------------------------
# gcont: a GatPoly contact centred on a gate (inside its 0.45 um poly)
#   gx   gate left edge in um;  y  contact bottom in um
# result: the contact's left edge in um
#-----------------------------------------------------------------------
proc ::celab::celab_alarm_hv_1::gcont {gx y} {
    upvar #0 ::celab::T T
    set x [::celab::util::um [expr {$gx + ($T(hv_gate_l) - $T(cont)) / 2.0}]]
    ::celab::util::rect pc $x $y [expr {$x + $T(cont)}] [expr {$y + $T(cont)}]
    return $x
}

#-----------------------------------------------------------------------
# draw: the HV alarm latch. Left NAND: input SET_B, output Q; right NAND:
#       input RESET_B, output Q_N.
# result: none (the cell is left open in Magic for celab::util::finish)
#-----------------------------------------------------------------------
proc ::celab::celab_alarm_hv_1::draw {} {
    variable sites
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    set w [::celab::util::begin celab_alarm_hv_1 $sites 1]
    lassign [devices $w] ax1 ax2
    set e  $T(cont_activ_enc)
    set c  $T(cont)
    set l  $T(hv_gate_l)
    set me $T(m1_end_enc)
    set ms $T(m1_space)
    set mw $T(m1_w)
    set pitch [expr {$c + 2 * $T(cont_gate_sp) + $l}]
    # contact column k (0..4) and gate k (0..3) left edges
    for {set k 0} {$k < 5} {incr k} { set cx($k) [um [expr {$ax1 + $e + $k * $pitch}]] }
    for {set k 0} {$k < 4} {incr k} { set gx($k) [um [expr {$cx($k) + $c + $T(cont_gate_sp)}]] }
    set ny1 $T(hv_ndiff_y1); set ny2 [expr {$ny1 + $T(hv_nmos_w)}]
    set py1 $T(hv_pdiff_y1); set py2 $T(hv_pdiff_y2)
    set nmt [expr {$ny2 - $e}]                       ;# generator contact Metal1 top (NMOS)
    set pmb [expr {$py1 + $e}]                       ;# generator contact Metal1 bottom (PMOS)
    set pady1 [expr {$nmt + $ms}]                    ;# input pads
    set pady2 [expr {$pady1 + $T(hv_pin_h)}]
    set lwb [expr {$pady2 + $ms}];  set lwt [expr {$lwb + $mw}]   ;# Q track
    set hwb [expr {$lwt + $ms}];    set hwt [expr {$hwb + $mw}]   ;# Q_N track
    if {$hwt > $py1 - $T(cont_poly_act) + 1e-9} { error "celab_alarm_hv_1: band too low for the Q_N track (Cnt.e)" }
    # gates: GatPoly straight from the NMOS end cap to the PMOS one
    for {set k 0} {$k < 4} {incr k} { rect poly $gx($k) $ny2 [expr {$gx($k) + $l}] $py1 }
    # supplies: NMOS middle column to VSS, PMOS columns 0, 2, 4 to VDD (each
    # strap over its whole contact column, on the generator's Metal1)
    rect m1 $cx(2) $T(vss_y) [expr {$cx(2) + $c}] $nmt
    foreach k {0 2 4} { rect m1 $cx($k) $pmb [expr {$cx($k) + $c}] $T(hv_vdd_y) }
    # Q: NMOS column 0 up to the Q track, PMOS column 1 down to it, gate 2
    set x2 [gcont $gx(2) $lwb]
    rect m1 $cx(0) [expr {$ny1 + $e}] [expr {$cx(0) + $c}] $lwt
    rect m1 $cx(1) $lwb [expr {$cx(1) + $c}] $pmb
    rect m1 $cx(0) $lwb [expr {$x2 + $c + $me}] $lwt
    # Q_N: NMOS column 4 up to the Q_N track, PMOS column 3 down to it, gate 1
    set x1 [gcont $gx(1) $hwb]
    rect m1 $cx(4) [expr {$ny1 + $e}] [expr {$cx(4) + $c}] $hwt
    rect m1 $cx(3) $hwb [expr {$cx(3) + $c}] $pmb
    rect m1 [expr {$x1 - $me}] $hwb [expr {$cx(4) + $c}] $hwt
    # inputs: a pad on gate 0 (SET_B) and gate 3 (RESET_B), below the tracks
    set icy [um [expr {($pady1 + $pady2 - $c) / 2.0}]]
    set hp [expr {$T(hv_pin_w) / 2.0}]
    foreach {k name} {0 SET_B 3 RESET_B} {
        set x [gcont $gx($k) $icy]
        set xc [expr {$x + $c / 2.0}]
        pin $name [expr {$xc - $hp}] $pady1 [expr {$xc + $hp}] $pady2 input
    }
    # outputs: on the NMOS output straps, widened outwards to Via1 + V1.c
    set sw $T(strap_w)
    pin Q [expr {$cx(0) + $c - $sw}] $pady1 [expr {$cx(0) + $c}] $pady2 output
    pin Q_N $cx(4) $pady1 [expr {$cx(4) + $sw}] $pady2 output
}

# ----------------------------------------------------------------------
# case made by tests/cases/make_cases.tcl from cells/celab_alarm_hv_1/celab_alarm_hv_1.tcl: a Metal1 strap from the VSS rail to the VDD rail in an extra site

namespace eval ::celab::case { variable xs 0 }
rename ::celab::util::begin ::celab::case::begin_ref
proc ::celab::util::begin {name n {ties 1}} {
    set w [::celab::case::begin_ref $name [expr {$n + 1}] $ties]
    # the reference's own width, computed as begin computes it (not w - site_w,
    # whose rounding can move a centred drawing by a grid step)
    set ::celab::case::xs [::celab::util::sites $n]
    return $::celab::case::xs
}

rename ::celab::celab_alarm_hv_1::draw ::celab::celab_alarm_hv_1::draw_ref
proc ::celab::celab_alarm_hv_1::draw {} {
    ::celab::celab_alarm_hv_1::draw_ref
    upvar #0 ::celab::T T
    set x1 [expr {$::celab::case::xs + $T(tie_cont_x0)}]
    set x2 [expr {$x1 + $T(m1_wire)}]

    set x2 [expr {$x1 + $T(m1_w)}]
    ::celab::util::rect m1 $x1 $T(vss_y) $x2 $T(hv_vdd_y)
}

