# celab_rostage_4 -- lab: ring-oscillator stage, x4 drive.
# Y = !(EN & A) with four gate fingers per input, every finger the template's
# x1 width, all eight in one NMOS and one PMOS device of the kit's generators
# (nf 8, separate gates, gate order EN EN EN EN A A A A). NMOS contact columns
# n1|VSS|n1|VSS|n1|Y|n1|Y|n1: each EN finger runs from VSS to the stack node
# n1, each A finger from n1 to the output Y, so A stays next to the output as
# in celab_rostage_1/_2. PMOS columns VDD|Y|VDD|Y|VDD|Y|VDD|Y|VDD put the eight
# PMOS fingers in parallel.

namespace eval ::celab::celab_rostage_4 {
    variable sites $::celab::T(rostage4_sites)  ;# width in sites
    variable pins  {EN A Y}                      ;# signal pins
}

#-----------------------------------------------------------------------
# draw: the x4 ring stage.
#   The generators' contact columns are shortened (diffcov) and centred:
#   NMOS n1 columns 0,2,4 are joined by a strap above the VSS cuts, n1
#   columns 4,6,8 by a strap below the Y cuts; the PMOS Y columns by a strap
#   under the VDD cuts. EN and A gates are joined by GatPoly bars in the
#   band, with their pads over NMOS columns 2 (EN) and 6 (A); Y comes down
#   columns 5 and 7 to the NMOS output cuts.
# result: none (the cell is left open in Magic for celab::util::finish)
#-----------------------------------------------------------------------
proc ::celab::celab_rostage_4::draw {} {
    variable sites
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    set nf $T(rostage4_fingers)
    if {$nf != 4} { error "celab_rostage_4 is drawn for 4 fingers per input, T(rostage4_fingers) is $nf" }
    set w [::celab::util::begin celab_rostage_4 $sites 1]
    set e  $T(cont_activ_enc)
    set c  $T(cont)
    set s  $T(cont_gate_sp)
    set l  $T(gate_l)
    set me $T(m1_end_enc)
    set ms $T(m1_space)
    set mw $T(m1_w)
    set ng [expr {2 * $nf}]
    # Activ: contact, (gate, contact) x ng, centred; column and gate x
    set len [expr {2 * $e + ($ng + 1) * $c + 2 * $ng * $s + $ng * $l}]
    set ax1 [um [expr {($w - $len) / 2.0}]]
    set cx {}; set gx {}
    set x [expr {$ax1 + $e}]
    for {set i 0} {$i < $ng} {incr i} {
        lappend cx $x
        lappend gx [expr {$x + $c + $s}]
        set x [expr {$x + $c + 2 * $s + $l}]
    }
    lappend cx $x
    set ny1 $T(ndiff_y1);  set ny2 [expr {$ny1 + $T(nmos_w)}]
    set py2 $T(pdiff_y2);  set py1 [expr {$py2 - $T(pmos_w)}]
    set dev [list l $l nf $ng conn_gates 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0]
    magic::gencell sg13g2::sg13_lv_nmos MN w $T(nmos_w) diffcov $T(rostage4_ncov) {*}$dev
    set na [place MN $ax1 $ny1]
    magic::gencell sg13g2::sg13_lv_pmos MP w $T(pmos_w) diffcov $T(rostage4_pcov) {*}$dev
    set pa [place MP $ax1 $py1]
    # the devices' Activ as placed (the contact spans follow from it)
    lassign $na - ny1 - ny2;  lassign $pa - py1 - py2
    # gates through the band
    foreach g $gx { rect poly $g $ny2 [expr {$g + $l}] $py1 }
    # the generators' contact Metal1: the contact span (Activ height less
    # 2e, times diffcov) centred on the Activ; me past the cut at the sides
    set nh [expr {($ny2 - $ny1 - 2 * $e) * $T(rostage4_ncov) / 200.0}]
    set ph [expr {($py2 - $py1 - 2 * $e) * $T(rostage4_pcov) / 200.0}]
    set nmb [um [expr {($ny1 + $ny2) / 2.0 - $nh}]];  set nmt [um [expr {($ny1 + $ny2) / 2.0 + $nh}]]
    set pmb [um [expr {($py1 + $py2) / 2.0 - $ph}]];  set pmt [um [expr {($py1 + $py2) / 2.0 + $ph}]]
    set col {{i y1 y2} {
        upvar 1 cx cx c c me me
        set x [lindex $cx $i]
        ::celab::util::rect m1 [expr {$x - $me}] $y1 [expr {$x + $c + $me}] $y2
    }}
    # --- NMOS: VSS columns 1, 3 down to the rail ---------------------------
    foreach i {1 3} { apply $col $i $T(vss_y) $nmt }
    # n1 columns 0, 2, 4: strap a space above the VSS cuts
    set u1 [expr {$nmt + $ms}];  set u2 [expr {$u1 + $mw}]
    foreach i {0 2 4} { apply $col $i $nmb $u2 }
    rect m1 [expr {[lindex $cx 0] - $me}] $u1 [expr {[lindex $cx 4] + $c + $me}] $u2
    # n1 columns 4, 6, 8: strap a space below the Y cuts
    set b2 [expr {$nmb - $ms}];  set b1 [expr {$b2 - $mw}]
    foreach i {4 6 8} { apply $col $i $b1 $nmt }
    rect m1 [expr {[lindex $cx 4] - $me}] $b1 [expr {[lindex $cx 8] + $c + $me}] $b2
    # --- PMOS: VDD columns 0, 2, 4, 6, 8 up to the rail ----------------------
    foreach i {0 2 4 6 8} { apply $col $i $pmb $T(vdd_y) }
    # Y columns 1, 3, 5, 7: strap a space below the VDD cuts
    set y2 [expr {$pmb - $ms}];  set y1 [expr {$y2 - $mw}]
    foreach i {1 3} { apply $col $i $y1 $pmt }
    rect m1 [expr {[lindex $cx 1] - $me}] $y1 [expr {[lindex $cx 7] + $c + $me}] $y2
    # Y down columns 5 and 7 to the NMOS output cuts
    foreach i {5 7} { apply $col $i $nmb $pmt }
    # --- inputs: GatPoly bars in the band with their pads, pins ------------
    set pb1 [expr {$u2 + $ms}];  set pb2 [expr {$y1 - $ms}]       ;# pin band
    set cy  [um [expr {($pb1 + $pb2 - $c) / 2.0}]]
    set py  [expr {$cy - $T(cont_poly_enc)}]
    set pp  [expr {$py + $T(pc_pad)}]
    rect poly [lindex $gx 0] $py [expr {[lindex $gx 3] + $l}] $pp
    rect poly [lindex $gx 4] $py [expr {[lindex $gx 7] + $l}] $pp
    set m [pcont [expr {[lindex $cx 2] + $c / 2.0 - $T(pc_pad) / 2.0}] $py]
    pin EN [expr {[lindex $cx 1] - $me}] $pb1 [expr {[lindex $cx 3] + $c + $me}] $pb2 input
    set m [pcont [expr {[lindex $cx 6] + $c / 2.0 - $T(pc_pad) / 2.0}] $py]
    pin A [expr {[lindex $cx 5] + $c + $me + $ms}] $pb1 [expr {[lindex $cx 7] - $me - $ms}] $pb2 input
    set x [lindex $cx 5]
    pin Y [expr {$x - $me}] [expr {$nmt + $ms}] [expr {$x + $c + $me}] $y2 output
}

# ----------------------------------------------------------------------
# case made by tests/cases/make_cases.tcl from cells/celab_rostage_4/celab_rostage_4.tcl: a Metal1 strap from the VSS rail to the VDD rail in an extra site

namespace eval ::celab::case { variable xs 0 }
rename ::celab::util::begin ::celab::case::begin_ref
proc ::celab::util::begin {name n {ties 1}} {
    set w [::celab::case::begin_ref $name [expr {$n + 1}] $ties]
    # the reference's own width, computed as begin computes it (not w - site_w,
    # whose rounding can move a centred drawing by a grid step)
    set ::celab::case::xs [::celab::util::sites $n]
    return $::celab::case::xs
}

rename ::celab::celab_rostage_4::draw ::celab::celab_rostage_4::draw_ref
proc ::celab::celab_rostage_4::draw {} {
    ::celab::celab_rostage_4::draw_ref
    upvar #0 ::celab::T T
    set x1 [expr {$::celab::case::xs + $T(tie_cont_x0)}]
    set x2 [expr {$x1 + $T(m1_wire)}]

    set x2 [expr {$x1 + $T(m1_w)}]
    ::celab::util::rect m1 $x1 $T(vss_y) $x2 $T(vdd_y)
}

