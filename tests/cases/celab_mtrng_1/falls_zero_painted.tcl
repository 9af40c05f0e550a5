# case falls_zero_painted (committed by hand, not made by make_cases.tcl): the
# painted celab_mtrng_1 reference of before issue 11 with a Metal1 plate on
# latch node A: a valid TRNG bit whose imbalance tips it to 0 (the reference
# resolves to 1). It must grade pass: the grader checks what every correct
# answer does (resolves, complementary, held), not which way it falls.
# celab_mtrng_1 -- lab: metastable-latch entropy source (one TRNG bit cell).
# Two cross-coupled inverters (nodes A and B) and an equalising transmission
# gate between A and B. While CLK is high the gate (NMOS on CLK, PMOS on
# CLK_N from a local inverter) shorts A to B and holds the latch at its
# trip point (about VDD/2); when CLK falls the latch resolves to 0 or 1 on
# noise and mismatch. Q = !A through an inverter; an identical dummy
# inverter loads B (its output QD goes nowhere) so A and B see equal load.
#
# Layout: one NMOS and one PMOS row, mirror-symmetric about the equaliser:
#   NMOS  VSS clk CKN | QD b VSS a B  clk  A b VSS a Q
#   PMOS  VDD clk CKN | QD b VDD a B clkn  A b VDD a Q
# (lower case = gate, upper case = contact column). Output nodes (CKN, QD,
# B, A, Q) join NMOS and PMOS with a Metal1 strap (A's strap is on Metal2
# through the band). Gates are reached through Metal1 pads and Via1 from
# Metal2. The cross-coupling wires cross over the equaliser on the same
# middle track (A on Metal2 over B on Metal1), equally far from the CLK and
# CLK_N poly end caps; A -> Q buffer and B -> dummy run on one side track.
# CLK runs on a Metal2 track below the NMOS row, CLK_N on one above the PMOS
# row; both are extended over the whole core so that their coupling to the
# two halves is alike (residue measured in README.md).

namespace eval ::celab::celab_mtrng_1 {
    variable sites $::celab::T(mtrng_sites)  ;# width in sites
    variable pins  {CLK Q}                    ;# signal pins
}

#-----------------------------------------------------------------------
# gpad: a gate contact pad with its Via1, for gates routed on Metal2
#   gx     gate left edge in um (the pad is centred on the gate)
#   cy     pad (and contact, and via) centre y in um
#   via    1 = Via1 and Metal2 landing on the pad, 0 = Metal1 pad only
#   m1y1 m1y2  optional Metal1 pad span in y (default centred, T(pad_m1_h))
# result: list {x1 y1 x2 y2} of the Metal2 landing (of the Metal1 pad if via 0)
#-----------------------------------------------------------------------
proc ::celab::celab_mtrng_1::gpad {gx cy {via 1} {m1y1 ""} {m1y2 ""}} {
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    set cx [expr {$gx + $T(gate_l) / 2.0}]
    set p  [expr {$T(pc_pad) / 2.0}]
    set c  [expr {$T(cont) / 2.0}]
    set mw [expr {$T(pad_m1_w) / 2.0}]
    if {$m1y1 eq ""} {
        set m1y1 [expr {$cy - $T(pad_m1_h) / 2.0}]
        set m1y2 [expr {$cy + $T(pad_m1_h) / 2.0}]
    }
    rect poly [expr {$cx - $p}] [expr {$cy - $p}] [expr {$cx + $p}] [expr {$cy + $p}]
    rect pc   [expr {$cx - $c}] [expr {$cy - $c}] [expr {$cx + $c}] [expr {$cy + $c}]
    rect m1   [expr {$cx - $mw}] $m1y1 [expr {$cx + $mw}] $m1y2
    if {!$via} { return [list [expr {$cx - $mw}] $m1y1 [expr {$cx + $mw}] $m1y2] }
    return [via1 $cx $cy h h]
}

#-----------------------------------------------------------------------
# draw: the TRNG bit cell (see the file header for the floor plan)
# result: none (the cell is left open in Magic for celab::util::finish)
#-----------------------------------------------------------------------
proc ::celab::celab_mtrng_1::draw {} {
    variable sites
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    set w [::celab::util::begin celab_mtrng_1 $sites 1]
    set e  $T(cont_activ_enc)
    set c  $T(cont)
    set s  $T(cont_gate_sp)
    set sw $T(cont_gate_wide)
    set L  $T(gate_l)
    set me $T(m1_end_enc)
    set hs [expr {($T(strap_w) - $c) / 2.0}]
    #--- x: contact columns and gates, left to right
    set xV0 [expr {$T(activ_x_margin) + $e}]
    set g0  [expr {$xV0 + $c + $s}]
    set xK  [expr {$g0 + $L + $sw}]
    set xQD [expr {$xK + $c + $e + $T(activ_space) + $e}]
    set g1  [expr {$xQD + $c + $sw}]
    set xV1 [expr {$g1 + $L + $s}]
    set g2  [expr {$xV1 + $c + $s}]
    set xB  [expr {$g2 + $L + $sw}]
    set gT  [expr {$xB + $c + $sw}]
    set xA  [expr {$gT + $L + $sw}]
    set g4  [expr {$xA + $c + $sw}]
    set xV2 [expr {$g4 + $L + $s}]
    set g5  [expr {$xV2 + $c + $s}]
    set xQ  [expr {$g5 + $L + $sw}]
    set xend [expr {$xQ + $c + $e + $T(activ_x_margin)}]
    if {$xend > $w + 1e-6} { error "celab_mtrng_1: needs [format %.3f $xend] um > $w um" }
    #--- y: device rows
    set hw   [expr {$T(rail_w) / 2.0}]
    set ny1  $T(ndiff_y1)
    set nl2  [expr {$ny1 + $T(mtrng_latch_wn)}]
    set nk2  [expr {$ny1 + $T(mtrng_clk_wn)}]
    set py2  $T(pdiff_y2)
    set pl1  [expr {$py2 - $T(mtrng_latch_wp)}]
    set pk1  [expr {$py2 - $T(mtrng_clk_wp)}]
    # equaliser: its gate pads sit between the rail and the device
    set ybot [expr {$T(vss_y) + $hw + $T(m1_space) + $T(via1) / 2.0 + $T(via1_m1_side)}]
    set ytop [expr {$T(vdd_y) - $hw - $T(m1_space) - $T(via1) / 2.0 - $T(via1_m1_side)}]
    set tn1  [expr {$ybot + $c / 2.0 + $T(cont_poly_act)}]
    set tn2  [expr {$tn1 + $T(mtrng_tg_w)}]
    set tp2  [expr {$ytop - $c / 2.0 - $T(cont_poly_act)}]
    set tp1  [expr {$tp2 - $T(mtrng_tg_w)}]
    if {$tn2 > $T(nwell_y1) - $T(nw_nact_sp) + 1e-6} { error "celab_mtrng_1: equaliser NMOS too close to NWell (NW.d)" }
    set ya $T(mtrng_trk_side)
    #--- Activ
    rect ndiff [expr {$xV0 - $e}] $ny1 [expr {$xK + $c + $e}] $nk2
    rect pdiff [expr {$xV0 - $e}] $pk1 [expr {$xK + $c + $e}] $py2
    foreach {xa xb} [list $xQD $xB $xA $xQ] {
        rect ndiff [expr {$xa - $e}] $ny1 [expr {$xb + $c + $e}] $nl2
        rect pdiff [expr {$xa - $e}] $pl1 [expr {$xb + $c + $e}] $py2
    }
    rect ndiff [expr {$xB - $e}] $tn1 [expr {$xA + $c + $e}] $tn2
    rect pdiff [expr {$xB - $e}] $tp1 [expr {$xA + $c + $e}] $tp2
    #--- gates: complementary pairs (one poly from NMOS to PMOS), equaliser split
    gate nmos $g0 $L $ny1 $nk2
    gate pmos $g0 $L $pk1 $py2
    rect poly $g0 $nk2 [expr {$g0 + $L}] $pk1
    foreach g [list $g1 $g2 $g4 $g5] {
        gate nmos $g $L $ny1 $nl2
        gate pmos $g $L $pl1 $py2
        rect poly $g $nl2 [expr {$g + $L}] $pl1
    }
    gate nmos $gT $L $tn1 $tn2
    gate pmos $gT $L $tp1 $tp2
    #--- rail columns: contacts strapped to VSS / VDD
    foreach x [list $xV0 $xV1 $xV2] n2 [list $nk2 $nl2 $nl2] p1 [list $pk1 $pl1 $pl1] {
        dcont ndc $x [expr {$ny1 + $e}] [expr {$n2 - $e}]
        rect m1 $x $T(vss_y) [expr {$x + $c}] [expr {$ny1 + $e}]
        dcont pdc $x [expr {$p1 + $e}] [expr {$py2 - $e}]
        rect m1 $x [expr {$py2 - $e}] [expr {$x + $c}] $T(vdd_y)
    }
    #--- output columns: NMOS and PMOS contacts joined by a Metal1 strap;
    #    node A's strap is cut in the band (Metal2 there) so that B's Metal1
    #    wire can pass under it on the middle track
    set ymid $T(mtrng_trk_mid)
    set hw1  [expr {$T(m1_w) / 2.0}]
    set ycut1 [expr {$ymid - $hw1 - $T(m1_space)}]
    set ycut2 [expr {$ymid + $hw1 + $T(m1_space)}]
    foreach x [list $xK $xQD $xB $xA $xQ] n2 [list $nk2 $nl2 $tn2 $tn2 $nl2] p1 [list $pk1 $pl1 $tp1 $tp1 $pl1] {
        dcont ndc $x [expr {$ny1 + $e}] [expr {$n2 - $e}]
        dcont pdc $x [expr {$p1 + $e}] [expr {$py2 - $e}]
        set sy1 [expr {$ny1 + $e - $me}]
        set sy2 [expr {$py2 - $e + $me}]
        if {$x == $xA} {
            rect m1 [expr {$x - $hs}] $sy1 [expr {$x + $c + $hs}] $ycut1
            rect m1 [expr {$x - $hs}] $ycut2 [expr {$x + $c + $hs}] $sy2
        } else {
            rect m1 [expr {$x - $hs}] $sy1 [expr {$x + $c + $hs}] $sy2
        }
    }
    set cA [expr {$xA + $c / 2.0}]
    set cB [expr {$xB + $c / 2.0}]
    set hm [expr {$T(m2_w) / 2.0}]
    set v1h [expr {$T(via1) / 2.0 + $T(via1_m1_enc)}]
    #--- node A: Metal2 through the band (vias on the strap ends); on the
    #    middle track to the left latch inverter gate, on the side track to
    #    the Q buffer gate
    set yv2 [expr {$ycut2 + $v1h}]
    via1 $cA $ya v h
    via1 $cA $yv2 v v
    rect m2 [expr {$cA - $hm}] $ya [expr {$cA + $hm}] $yv2
    rect m2 [expr {$T(activ_x_margin) + $T(m2_space)}] 2.30 [expr {$cA + $hm}] 2.70   ;# case: a Metal2 plate on node A
    set m1 [gpad $g2 $ymid]
    rect m2 [lindex $m1 0] [lindex $m1 1] [expr {$cA + $hm}] [lindex $m1 3]
    set m2 [gpad $g5 $ya]
    rect m2 [expr {$cA - $hm}] [lindex $m2 1] [lindex $m2 2] [lindex $m2 3]
    #--- node B (mirror of A): Metal1 on the middle track, under A's Metal2,
    #    to the right latch inverter gate; Metal2 on the side track to the dummy gate
    gpad $g4 $ymid 0
    rect m1 $cB [expr {$ymid - $hw1}] [expr {$g4 + $L / 2.0}] [expr {$ymid + $hw1}]
    via1 $cB $ya v h
    set m1 [gpad $g1 $ya]
    rect m2 [lindex $m1 0] [lindex $m1 1] [expr {$cB + $T(via1) / 2.0 + $T(via1_m2_end)}] [lindex $m1 3]
    #--- CLK: pin on the CLK inverter gate pad; Metal2 down to a track over
    #    the VSS side, along to the equaliser NMOS gate pad below its device
    set mk [gpad $g0 $ya]
    set pm [expr {$T(pad_m1_w) / 2.0}]
    set cg0 [expr {$g0 + $L / 2.0}]
    # pin on plain Metal1 above the via (a label over Via1 is clipped off-grid)
    set py [expr {$ya + $T(via1) / 2.0 + $T(via1_m1_side)}]
    pin CLK [expr {$cg0 - $pm}] $py [expr {$cg0 + $pm}] [expr {$py + $T(pc_pad)}] input
    set cgT [expr {$gT + $L / 2.0}]
    rect poly $gT [expr {$ybot}] [expr {$gT + $L}] $tn1
    set mt [gpad $gT $ybot 1 [expr {$T(vss_y) + $hw + $T(m1_space)}] [expr {$T(vss_y) + $hw + $T(m1_space) + $T(pad_m1_h)}]]
    set xr [expr {2 * $cgT - ($xQD - $e)}]   ;# mirror of the core's left edge
    rect m2 [expr {$cg0 - $hm}] [lindex $mt 1] [expr {$cg0 + $hm}] [lindex $mk 3]
    rect m2 [expr {$cg0 - $hm}] [lindex $mt 1] $xr [lindex $mt 3]
    #--- CLK_N: inverter strap -> Metal2 track over the VDD side -> equaliser PMOS gate pad above it
    rect poly $gT $tp2 [expr {$gT + $L}] $ytop
    set mp [gpad $gT $ytop 1 [expr {$T(vdd_y) - $hw - $T(m1_space) - $T(pad_m1_h)}] [expr {$T(vdd_y) - $hw - $T(m1_space)}]]
    set cK [expr {$xK + $c / 2.0}]
    rect m1 [expr {$xK - $hs}] [expr {$py2 - $e}] [expr {$xK + $c + $hs}] $ytop
    via1 $cK $ytop h h
    rect m2 [expr {$cK}] [lindex $mp 1] $xr [lindex $mp 3]
    #--- Q pin on its strap in the band
    pin Q [expr {$xQ - $hs}] $ya [expr {$xQ + $c + $hs}] $ymid output
}

# ----------------------------------------------------------------------
# case made by tests/cases/make_cases.tcl from cells/celab_mtrng_1/celab_mtrng_1.tcl: a Metal2 plate on latch node A (marked "case:" above): a valid layout whose imbalance resolves the bit to 0, where the reference resolves to 1
