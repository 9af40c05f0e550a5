# celab_rostage_1 -- lab: ring-oscillator stage, x1 drive.
# Y = !(EN & A): a 2-input NAND whose EN input holds a ring stopped (EN=0 forces
# Y=1) and whose A input carries the ring signal. Series NMOS stack: EN next to
# VSS, A next to the output Y (the fast, output-side transistor). Two parallel
# PMOS share the output contact between their gates.

namespace eval ::celab::celab_rostage_1 {
    variable sites $::celab::T(rostage1_sites)  ;# width in sites
    variable pins  {EN A Y}                      ;# signal pins
}

#-----------------------------------------------------------------------
# draw: the x1 ring stage. One row of two gates (EN left, A right) over
#       both devices; contact columns VSS|-|Y on the NMOS, VDD|Y|VDD on the
#       PMOS; input pins in the band between the devices, Y between them.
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
    # diffusion: contact, gate, contact, gate, contact; centred in the cell
    set len [expr {2 * $e + 3 * $c + 4 * $s + 2 * $l}]
    set ax1 [um [expr {($w - $len) / 2.0}]]
    set ax2 [expr {$ax1 + $len}]
    set c0 [expr {$ax1 + $e}]
    set g0 [expr {$c0 + $c + $s}]
    set c1 [expr {$g0 + $l + $s}]
    set g1 [expr {$c1 + $c + $s}]
    set c2 [expr {$g1 + $l + $s}]
    set ny1 $T(ndiff_y1);  set ny2 [expr {$ny1 + $T(nmos_w)}]
    set py2 $T(pdiff_y2);  set py1 [expr {$py2 - $T(pmos_w)}]
    rect ndiff $ax1 $ny1 $ax2 $ny2
    rect pdiff $ax1 $py1 $ax2 $py2
    foreach g [list $g0 $g1] {
        gate nmos $g $l $ny1 $ny2
        gate pmos $g $l $py1 $py2
        rect poly $g $ny2 [expr {$g + $l}] $py1   ;# gate column through the band
    }
    # NMOS Metal1 ends a Metal1 space below the input pins
    set nmt [expr {$T(pin_y1) - $T(m1_space)}]
    set nct [expr {$nmt - $me}]
    # VSS: left NMOS column down to the rail
    dcont ndc $c0 [expr {$ny1 + $e}] $nct
    rect m1 $c0 $T(vss_y) [expr {$c0 + $c}] $nmt
    # VDD: outer PMOS columns up to the rail
    foreach x [list $c0 $c2] {
        dcont pdc $x [expr {$py1 + $e}] [expr {$py2 - $e}]
        rect m1 $x [expr {$py1 + $e - $me}] [expr {$x + $c}] $T(vdd_y)
    }
    # Y: middle PMOS column and right NMOS column, joined by a vertical
    # wire between the input pins and a strap just below them
    dcont pdc $c1 [expr {$py1 + $e}] [expr {$py2 - $e}]
    dcont ndc $c2 [expr {$ny1 + $e}] $nct
    set yx [expr {$c1 + $c / 2.0}]
    set hw [expr {$T(m1_wire) / 2.0}]
    set sy [expr {$nmt - $hw}]
    wire $yx $sy $yx [expr {$py1 + $e}] $T(m1_wire)
    rect m1 [expr {$yx - $hw}] [expr {$nmt - $T(m1_wire)}] [expr {$c2 + $c}] $nmt
    pin Y [expr {$yx - $hw}] $T(pin_y1) [expr {$yx + $hw}] $T(pin_y2) output
    # inputs: GatPoly pads beside the gates, on the outside, contact centred
    # in the pin band
    set pcy [expr {($T(pin_y1) + $T(pin_y2) - $c) / 2.0 - $T(cont_poly_enc)}]
    set m [pcont [expr {$g0 - $p}] $pcy]
    pin EN [lindex $m 0] $T(pin_y1) [lindex $m 2] $T(pin_y2) input
    set m [pcont [expr {$g1 + $l}] $pcy]
    pin A [lindex $m 0] $T(pin_y1) [lindex $m 2] $T(pin_y2) input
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

    ::celab::util::rect m1 $x1 $T(vss_y) $x2 $T(vdd_y)
}

