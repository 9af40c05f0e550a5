# celab_rostage_2 -- lab: ring-oscillator stage, double drive.
# Y = !(EN & A) with two gate fingers per input (gate order EN EN A A), every
# finger the template's x1 width. NMOS contact columns n1|VSS|n1|Y|n1: each
# EN finger runs from VSS to the stack node n1, each A finger from n1 to the
# output Y, so A stays next to the output as in celab_rostage_1. PMOS columns
# VDD|Y|VDD|Y|VDD put the four PMOS fingers in parallel.

namespace eval ::celab::celab_rostage_2 {
    variable sites $::celab::T(rostage2_sites)  ;# width in sites
    variable pins  {EN A Y}                      ;# signal pins
}

#-----------------------------------------------------------------------
# draw: the double-drive ring stage.
#   NMOS: n1 joined by a strap above the VSS cut (left) and below the Y cut
#         (right); PMOS: the middle VDD column keeps one cut at the top so a
#         Y strap passes under it. EN pad between the EN fingers, A pad
#         outside the right A finger, Y pin on the Y wire between them.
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
    set ax2 [expr {$ax1 + $len}]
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
    set ny1 $T(ndiff_y1);  set ny2 [expr {$ny1 + $T(nmos_w)}]
    set py2 $T(pdiff_y2);  set py1 [expr {$py2 - $T(pmos_w)}]
    rect ndiff $ax1 $ny1 $ax2 $ny2
    rect pdiff $ax1 $py1 $ax2 $py2
    foreach g $gx {
        gate nmos $g $l $ny1 $ny2
        gate pmos $g $l $py1 $py2
        rect poly $g $ny2 [expr {$g + $l}] $py1   ;# gate column through the band
    }
    # --- NMOS ---------------------------------------------------------
    set nmt [expr {$T(pin_y1) - $ms}]          ;# Metal1 top: a space below the pins
    set nct [expr {$nmt - $me}]                ;# contact span top
    set ncb [expr {$ny1 + $e}]                 ;# contact span bottom
    # VSS (c1): one cut at the bottom, Metal1 down to the rail
    dcont ndc $c1 $ncb [expr {$ncb + $c}]
    rect m1 $c1 $T(vss_y) [expr {$c1 + $c}] [expr {$ncb + $c + $me}]
    # n1 (c0, c2, c4): full columns
    foreach x [list $c0 $c2 $c4] { dcont ndc $x $ncb $nct }
    # n1 strap c0..c2 above the VSS Metal1, from a space above it to nmt
    rect m1 $c0 [expr {$ncb + $c + $me + $ms}] [expr {$c2 + $c}] $nmt
    # Y (c3): one cut at the top; n1 strap c2..c4 a space below its Metal1
    dcont ndc $c3 [expr {$nct - $c}] $nct
    set yb [expr {$nct - $c - $me}]            ;# Y Metal1 bottom on the NMOS
    rect m1 $c2 [expr {$ncb - $me}] [expr {$c4 + $c}] [expr {$yb - $ms}]
    # --- PMOS ---------------------------------------------------------
    set pcb [expr {$py1 + $e}]
    set pct [expr {$py2 - $e}]
    # VDD (c0, c4): full columns to the rail; c2: one cut at the top
    foreach x [list $c0 $c4] {
        dcont pdc $x $pcb $pct
        rect m1 $x [expr {$pcb - $me}] [expr {$x + $c}] $T(vdd_y)
    }
    dcont pdc $c2 [expr {$pct - $c}] $pct
    set vb [expr {$pct - $c - $me}]            ;# VDD Metal1 bottom at c2
    rect m1 $c2 $vb [expr {$c2 + $c}] $T(vdd_y)
    # Y (c1, c3): full columns, strap under the c2 cut, a space below it
    foreach x [list $c1 $c3] { dcont pdc $x $pcb $pct }
    rect m1 $c1 [expr {$vb - $ms - $T(m1_wire)}] [expr {$c3 + $c}] [expr {$vb - $ms}]
    # Y wire down the c3 column through the band to the NMOS cut
    set yx [expr {$c3 + $c / 2.0}]
    set hw [expr {$T(m1_wire) / 2.0}]
    rect m1 [expr {$yx - $hw}] $yb [expr {$yx + $hw}] [expr {$pcb - $me}]
    pin Y [expr {$yx - $hw}] $T(pin_y1) [expr {$yx + $hw}] $T(pin_y2) output
    # --- inputs: GatPoly bars joining each input's fingers in the band ---
    set pcy [expr {($T(pin_y1) + $T(pin_y2) - $c) / 2.0 - $T(cont_poly_enc)}]
    rect poly $g0 $pcy [expr {$g1 + $l}] [expr {$pcy + $p}]
    set m [pcont [expr {$c1 + $c / 2.0 - $p / 2.0}] $pcy]
    pin EN [lindex $m 0] $T(pin_y1) [lindex $m 2] $T(pin_y2) input
    rect poly $g2 $pcy [expr {$g3 + $l}] [expr {$pcy + $p}]
    set m [pcont [expr {$g3 + $l}] $pcy]
    pin A [lindex $m 0] $T(pin_y1) [lindex $m 2] $T(pin_y2) input
}

# ----------------------------------------------------------------------
# case made by tests/cases/make_cases.tcl from cells/celab_rostage_2/celab_rostage_2.tcl: the EN and A pin labels swapped: the same NAND with its series stack in the other order (a valid answer, cells/celab_rostage_2/alt/stack_swapped.cdl)

rename ::celab::util::pin ::celab::case::pin_ref
proc ::celab::util::pin {name x1 y1 x2 y2 {dir input}} {
    switch -- $name { A { set name EN } EN { set name A } }
    ::celab::case::pin_ref $name $x1 $y1 $x2 $y2 $dir
}

