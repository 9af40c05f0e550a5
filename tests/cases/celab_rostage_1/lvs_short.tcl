# celab_rostage_1 -- lab: ring-oscillator stage, x1 drive.
# Y = !(EN & A): a 2-input NAND whose EN input holds a ring stopped (EN=0 forces
# Y=1) and whose A input carries the ring signal. Series NMOS stack: EN next to
# VSS, A next to the output Y (the fast, output-side transistor). Two parallel
# PMOS share the output contact between their gates. Both pairs are the kit's
# device generators (magic::gencell sg13g2::sg13_lv_nmos / sg13_lv_pmos, nf=2
# with separate gates); celab::util draws the template frame.

namespace eval ::celab::celab_rostage_1 {
    variable sites $::celab::T(rostage1_sites)  ;# width in sites
    variable pins  {EN A Y}                      ;# signal pins
}

#-----------------------------------------------------------------------
# draw: the x1 ring stage. NMOS nf=2 (columns VSS|n1|Y, gates EN A) and
#       PMOS nf=2 (columns VDD|Y|VDD) in one column pair; gates joined by
#       GatPoly through the band. The PMOS contacts are T(cont_2cut_h)
#       tall (diffcov), centred, so the band reaches up to y 2.37: the Y
#       wire comes down the middle and jogs right one Metal1 space above
#       the n1 contact to the NMOS output column; the A pin pad lies above
#       the jog, right of the Y wire; EN pad left of its gate in the pin band.
# result: none (the cell is left open in Magic for celab::util::finish)
#-----------------------------------------------------------------------
proc ::celab::celab_rostage_1::draw {} {
    variable sites
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    set w [::celab::util::begin celab_rostage_1 $sites 1]
    set e  $T(cont_activ_enc)
    set c  $T(cont)
    set s  $T(cont_gate_sp)
    set l  $T(gate_l)
    set me $T(m1_end_enc)
    set p  $T(pc_pad)
    set sp $T(m1_space)
    set dev [list l $l nf 2 conn_gates 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0]
    # PMOS contact coverage: T(cont_2cut_h) of the full contact span
    set pcov [expr {100.0 * $T(cont_2cut_h) / ($T(pmos_w) - 2 * $e)}]
    # Activ of both devices: contact, gate, contact, gate, contact, centred
    set len [expr {2 * $e + 3 * $c + 4 * $s + 2 * $l}]
    set ax1 [um [expr {($w - $len) / 2.0}]]
    set ny1 $T(rostage1_ndiff_y1);  set ny2 [expr {$ny1 + $T(nmos_w)}]
    set py2 $T(pdiff_y2);  set py1 [expr {$py2 - $T(pmos_w)}]
    magic::gencell sg13g2::sg13_lv_nmos MN w $T(nmos_w) {*}$dev
    place MN $ax1 $ny1
    magic::gencell sg13g2::sg13_lv_pmos MP w $T(pmos_w) {*}$dev diffcov $pcov
    place MP $ax1 $py1
    # column and gate positions (left edges) as the generator draws them
    set c0 [expr {$ax1 + $e}]
    set g0 [expr {$c0 + $c + $s}]
    set c1 [expr {$g0 + $l + $s}]
    set g1 [expr {$c1 + $c + $s}]
    set c2 [expr {$g1 + $l + $s}]
    foreach g [list $g0 $g1] { rect poly $g $ny2 [expr {$g + $l}] $py1 }
    # the generator's contact Metal1: NMOS Activ inset e; PMOS the short
    # span centred on the Activ; Metal1 past the cuts' sides by me
    set nmt [expr {$ny2 - $e}]
    set pmb [um [expr {($py1 + $py2 - $T(cont_2cut_h)) / 2.0}]]
    set m1x $me
    rect m1 [expr {$c0 - $m1x}] $T(vss_y) [expr {$c0 + $c + $m1x}] $nmt
    foreach x [list $c0 $c2] { rect m1 [expr {$x - $m1x}] $pmb [expr {$x + $c + $m1x}] $T(vdd_y) }
    # A pad: right of gate A, contact Cnt.e below the PMOS Activ; the pin
    # runs from the contact up to a Metal1 space below the PMOS contacts
    set pcy [expr {$py1 - $T(cont_poly_act) - $c - $T(cont_poly_enc)}]
    set m [pcont [expr {$g1 + $l}] $pcy]
    set ay1 [lindex $m 1]
    set ay2 [expr {$pmb - $sp}]
    set ax2 [expr {$w - $T(activ_x_margin)}]
    set ym [expr {$c1 + $c + $m1x}]          ;# right edge of the Y descent
    pin A [expr {$ym + $sp}] $ay1 $ax2 $ay2 input
    # Y: middle PMOS column down to a jog one space above the n1 contact,
    # right to the NMOS output column
    set jy1 [expr {$nmt + $sp}]
    set jy2 [expr {$ay1 - $sp}]
    rect m1 [expr {$c1 - $m1x}] $jy1 $ym $pmb
    rect m1 [expr {$c1 - $m1x}] $jy1 [expr {$c2 + $c + $m1x}] $jy2
    rect m1 [expr {$c2 - $m1x}] [expr {$ny1 + $e}] [expr {$c2 + $c + $m1x}] $jy2
    pin Y [expr {$c1 - $m1x}] $T(pin_y1) $ym $T(pin_y2) output
    # EN pad: left of gate EN, in the pin band
    set pcy [expr {($T(pin_y1) + $T(pin_y2) - $c) / 2.0 - $T(cont_poly_enc)}]
    set m [pcont [expr {$g0 - $p}] $pcy]
    pin EN [lindex $m 0] $T(pin_y1) [lindex $m 2] $T(pin_y2) input
}

# ----------------------------------------------------------------------
# case made by tests/cases/make_cases.tcl from cells/celab_rostage_1/celab_rostage_1.tcl: a Metal1 strap from the VSS rail to the VDD rail in an extra site

namespace eval ::celab::case { variable xs 0 }
rename ::celab::util::begin ::celab::case::begin_ref
proc ::celab::util::begin {name n {ties 1}} {
    set w [::celab::case::begin_ref $name [expr {$n + 1}] $ties]
    # the reference's own width, computed as begin computes it (not w - site_w,
    # whose rounding can move a centred drawing by a grid step)
    set ::celab::case::xs [::celab::util::sites $n]
    return $::celab::case::xs
}

rename ::celab::celab_rostage_1::draw ::celab::celab_rostage_1::draw_ref
proc ::celab::celab_rostage_1::draw {} {
    ::celab::celab_rostage_1::draw_ref
    upvar #0 ::celab::T T
    set x1 [expr {$::celab::case::xs + $T(tie_cont_x0)}]
    set x2 [expr {$x1 + $T(m1_wire)}]

    set x2 [expr {$x1 + $T(m1_w)}]
    ::celab::util::rect m1 $x1 $T(vss_y) $x2 $T(vdd_y)
}

