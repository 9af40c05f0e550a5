# celab_rostage_2 -- lab: ring-oscillator stage, double drive.
# Y = !(EN & A) with two gate fingers per input (gate order EN EN A A), every
# finger the template's x1 width. NMOS contact columns n1|VSS|n1|Y|n1: each
# EN finger runs from VSS to the stack node n1, each A finger from n1 to the
# output Y, so A stays next to the output as in celab_rostage_1. PMOS columns
# VDD|Y|VDD|Y|VDD put the four PMOS fingers in parallel. Both rows are the
# kit's device generators (magic::gencell, nf=4, separate gates).

namespace eval ::celab::celab_rostage_2 {
    variable sites $::celab::T(rostage2_sites)  ;# width in sites
    variable pins  {EN A Y}                      ;# signal pins
}

#-----------------------------------------------------------------------
# draw: the double-drive ring stage.
#   NMOS nf=4 with one centred cut per column (T(ncont_short_h)): n1 joined
#   by a strap above the VSS contact (left) and one below the Y contact
#   (right). PMOS nf=4 with short centred contacts (T(cont_2cut_h)): the
#   Y columns joined by a strap under the middle VDD contact, the Y wire
#   straight down to the NMOS Y contact. EN pad between the EN fingers, A
#   pad outside the right A finger, Y pin on the Y wire between them.
# result: none (the cell is left open in Magic for celab::util::finish)
#-----------------------------------------------------------------------
proc ::celab::celab_rostage_2::draw {} {
    variable sites
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    set nf $T(rostage2_fingers)
    if {$nf != 2} { error "celab_rostage_2 is drawn for 2 fingers per input, T(rostage2_fingers) is $nf" }
    set w [::celab::util::begin celab_rostage_2 $sites 1]
    set e  $T(cont_activ_enc)
    set c  $T(cont)
    set s  $T(cont_gate_sp)
    set l  $T(gate_l)
    set me $T(m1_end_enc)
    set p  $T(pc_pad)
    set ms $T(m1_space)
    set ng [expr {2 * $nf}]
    # diffusion: contact (gate contact) x ng, centred in the cell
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
    lassign $cx c0 c1 c2 c3 c4
    lassign $gx g0 g1 g2 g3
    set ny1 $T(rostage2_ndiff_y1);  set ny2 [expr {$ny1 + $T(nmos_w)}]
    set py2 $T(pdiff_y2);  set py1 [expr {$py2 - $T(pmos_w)}]
    # the devices: short centred contacts (diffcov) on both rows
    set ncov [expr {100.0 * $T(ncont_short_h) / ($T(nmos_w) - 2 * $e)}]
    set pcov [expr {100.0 * $T(cont_2cut_h) / ($T(pmos_w) - 2 * $e)}]
    set dev [list l $l nf $ng conn_gates 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0]
    magic::gencell sg13g2::sg13_lv_nmos MN w $T(nmos_w) {*}$dev diffcov $ncov
    place MN $ax1 $ny1
    magic::gencell sg13g2::sg13_lv_pmos MP w $T(pmos_w) {*}$dev diffcov $pcov
    place MP $ax1 $py1
    foreach g $gx { rect poly $g $ny2 [expr {$g + $l}] $py1 }   ;# gates through the band
    # the generator's contact Metal1 spans (centred on each Activ)
    set ncb [um [expr {($ny1 + $ny2 - $T(ncont_short_h)) / 2.0}]]
    set nct [expr {$ncb + $T(ncont_short_h)}]
    set pcb [um [expr {($py1 + $py2 - $T(cont_2cut_h)) / 2.0}]]
    # --- NMOS ---------------------------------------------------------
    # VSS (c1) down to the rail
    rect m1 [expr {$c1 - $me}] $T(vss_y) [expr {$c1 + $c + $me}] $nct
    # n1 strap c0..c2 a space above the VSS contact
    set us1 [expr {$nct + $ms}]
    set us2 [expr {$us1 + $T(m1_w)}]
    rect m1 [expr {$c0 - $me}] $us1 [expr {$c2 + $c + $me}] $us2
    rect m1 [expr {$c0 - $me}] $ncb [expr {$c0 + $c + $me}] $us2
    # n1 strap c2..c4 a space below the Y contact
    set ls2 [expr {$ncb - $ms}]
    set ls1 [expr {$ls2 - $T(m1_w)}]
    rect m1 [expr {$c2 - $me}] $ls1 [expr {$c4 + $c + $me}] $ls2
    rect m1 [expr {$c2 - $me}] $ls1 [expr {$c2 + $c + $me}] $us2
    rect m1 [expr {$c4 - $me}] $ls1 [expr {$c4 + $c + $me}] $nct
    # --- PMOS ---------------------------------------------------------
    # VDD (c0, c2, c4) up to the rail
    foreach x [list $c0 $c2 $c4] { rect m1 [expr {$x - $me}] $pcb [expr {$x + $c + $me}] $T(vdd_y) }
    # Y (c1, c3): strap a space below the VDD contacts, columns up into theirs
    set ys2 [expr {$pcb - $ms}]
    set ys1 [expr {$ys2 - $T(m1_w)}]
    rect m1 [expr {$c1 - $me}] $ys1 [expr {$c3 + $c + $me}] $ys2
    foreach x [list $c1 $c3] { rect m1 [expr {$x - $me}] $ys1 [expr {$x + $c + $me}] [expr {$pcb + $T(cont_2cut_h)}] }
    # Y wire down the c3 column through the band to the NMOS contact
    rect m1 [expr {$c3 - $me}] $ncb [expr {$c3 + $c + $me}] $ys2
    pin Y [expr {$c3 - $me}] $T(pin_y1) [expr {$c3 + $c + $me}] $T(pin_y2) output
    # --- inputs: GatPoly bars joining each input's fingers in the band ---
    # pads between the n1 strap and the Y strap, contact centred in them
    set py_1 [expr {$us2 + $ms}]
    set py_2 [expr {$ys1 - $ms}]
    set pcy [um [expr {($py_1 + $py_2 - $c) / 2.0 - $T(cont_poly_enc)}]]
    rect poly $g0 $pcy [expr {$g1 + $l}] [expr {$pcy + $p}]
    set m [pcont [expr {$c1 + $c / 2.0 - $p / 2.0}] $pcy]
    pin EN [lindex $m 0] $py_1 [lindex $m 2] $py_2 input
    rect poly $g2 $pcy [expr {$g3 + $l}] [expr {$pcy + $p}]
    set m [pcont [expr {$g3 + $l}] $pcy]
    pin A [lindex $m 0] $py_1 [lindex $m 2] $py_2 input
}

# ----------------------------------------------------------------------
# case made by tests/cases/make_cases.tcl from cells/celab_rostage_2/celab_rostage_2.tcl: a Metal1 strap from the VSS rail to the VDD rail in an extra site

namespace eval ::celab::case { variable xs 0 }
rename ::celab::util::begin ::celab::case::begin_ref
proc ::celab::util::begin {name n {ties 1}} {
    set w [::celab::case::begin_ref $name [expr {$n + 1}] $ties]
    # the reference's own width, computed as begin computes it (not w - site_w,
    # whose rounding can move a centred drawing by a grid step)
    set ::celab::case::xs [::celab::util::sites $n]
    return $::celab::case::xs
}

rename ::celab::celab_rostage_2::draw ::celab::celab_rostage_2::draw_ref
proc ::celab::celab_rostage_2::draw {} {
    ::celab::celab_rostage_2::draw_ref
    upvar #0 ::celab::T T
    set x1 [expr {$::celab::case::xs + $T(tie_cont_x0)}]
    set x2 [expr {$x1 + $T(m1_wire)}]

    set x2 [expr {$x1 + $T(m1_w)}]
    ::celab::util::rect m1 $x1 $T(vss_y) $x2 $T(vdd_y)
}

