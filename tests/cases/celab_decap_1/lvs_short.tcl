# celab_decap_1 -- lab 10: decoupling capacitor, no logic.
# An NMOS with its gate on VDD and a PMOS with its gate on VSS, source and
# drain on the other rail, as the kit's decap cells; the gate length follows
# from the width in sites.

namespace eval ::celab::celab_decap_1 {
    variable sites $::celab::T(decap_sites)  ;# width in sites
    variable pins  {}                         ;# no signal pins
    variable lefclass "CORE SPACER"            ;# as the kit marks sg13g2_decap_4
}

#-----------------------------------------------------------------------
# draw: the decap cell. Both devices are the kit's device generators
#       (nf=1, no gate contacts of their own); the gate pads, the straps
#       and the column wires to the rails are painted.
# result: none (the cell is left open in Magic for celab::util::finish)
#-----------------------------------------------------------------------
proc ::celab::celab_decap_1::draw {} {
    variable sites
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    set w [::celab::util::begin celab_decap_1 $sites 1]
    set e  $T(cont_activ_enc)
    set c  $T(cont)
    set me $T(m1_end_enc)
    set p  $T(pc_pad)
    # diffusion columns and the long gate between them
    set ax1 $T(activ_x_margin)
    set ax2 [expr {$w - $T(activ_x_margin)}]
    set cl  [expr {$ax1 + $e}]
    set cr  [expr {$ax2 - $e - $c}]
    set g1  [expr {$cl + $c + $T(cont_gate_sp)}]
    set g2  [expr {$cr - $T(cont_gate_sp)}]
    set gl  [um [expr {$g2 - $g1}]]
    set ny1 $T(ndiff_y1);  set ny2 [expr {$ny1 + $T(nmos_w)}]
    set py2 $T(pdiff_y2);  set py1 [expr {$py2 - $T(pmos_w)}]
    set dev [list l $gl nf 1 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0]
    magic::gencell sg13g2::sg13_lv_nmos MN0 w $T(nmos_w) {*}$dev
    place MN0 $ax1 $ny1
    magic::gencell sg13g2::sg13_lv_pmos MP0 w $T(pmos_w) {*}$dev
    place MP0 $ax1 $py1
    # the generator's contact Metal1 spans: Activ inset e
    set nmt [expr {$ny2 - $e}];  set nmb [expr {$ny1 + $e}]
    set pmt [expr {$py2 - $e}];  set pmb [expr {$py1 + $e}]
    # NMOS gate pad at the right, just clear of the NMOS Activ (Cnt.e), on
    # the generator's GatPoly end cap
    set npy [expr {$ny2 + $T(cont_poly_act) - $T(cont_poly_enc)}]
    set nm [pcont [expr {$g2 - $T(gate_l)}] $npy]
    # PMOS gate pad at the left, clear of the NMOS gate pad (Gat.b)
    set ppy [expr {$py1 - $T(cont_poly_act) + $T(cont_poly_enc) - $p}]
    set ppx [expr {$g2 - $T(gate_l) - $T(poly_space) - $p}]
    set pm [pcont $ppx $ppy]
    # NMOS gate -> VDD through the right PMOS column
    set nmy1 [lindex $nm 1]
    rect m1 [lindex $nm 0] $nmy1 [expr {$cr + $c + $me}] [lindex $nm 3]
    rect m1 [expr {$cr - $me}] $nmy1 [expr {$cr + $c + $me}] $T(vdd_y)
    # PMOS gate -> VSS through the left NMOS column
    set pmy2 [lindex $pm 3]
    rect m1 [expr {$cl - $me}] [lindex $pm 1] [lindex $pm 2] $pmy2
    rect m1 [expr {$cl - $me}] $T(vss_y) [expr {$cl + $c + $me}] $pmy2
    # left PMOS column -> VDD (its Metal1 starts above the VSS strap)
    rect m1 [expr {$cl - $me}] $pmb [expr {$cl + $c + $me}] $T(vdd_y)
    # right NMOS column -> VSS (its Metal1 ends below the gate strap)
    rect m1 [expr {$cr - $me}] $T(vss_y) [expr {$cr + $c + $me}] $nmt
}

# ----------------------------------------------------------------------
# case made by tests/cases/make_cases.tcl from cells/celab_decap_1/celab_decap_1.tcl: a Metal1 strap from the VSS rail to the VDD rail in an extra site

namespace eval ::celab::case { variable xs 0 }
rename ::celab::util::begin ::celab::case::begin_ref
proc ::celab::util::begin {name n {ties 1}} {
    set w [::celab::case::begin_ref $name [expr {$n + 1}] $ties]
    # the reference's own width, computed as begin computes it (not w - site_w,
    # whose rounding can move a centred drawing by a grid step)
    set ::celab::case::xs [::celab::util::sites $n]
    return $::celab::case::xs
}

rename ::celab::celab_decap_1::draw ::celab::celab_decap_1::draw_ref
proc ::celab::celab_decap_1::draw {} {
    ::celab::celab_decap_1::draw_ref
    upvar #0 ::celab::T T
    set x1 [expr {$::celab::case::xs + $T(tie_cont_x0)}]
    set x2 [expr {$x1 + $T(m1_wire)}]

    set x2 [expr {$x1 + $T(m1_w)}]
    ::celab::util::rect m1 $x1 $T(vss_y) $x2 $T(vdd_y)
}

