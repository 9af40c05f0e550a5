# celab_tap_1 -- lab 1: well and substrate tap, no logic.
# Ties the substrate to VSS and the NWell to VDD for rows of cells that carry
# no ties of their own (latch-up rules LU.a / LU.b).

namespace eval ::celab::celab_tap_1 {
    variable sites $::celab::T(tap_sites)   ;# width in sites
    variable pins  {}                        ;# no signal pins
    variable lefclass "CORE WELLTAP"          ;# LEF 5.8 class of a well tap
    variable psd_p 0                         ;# no pSD over the PMOS area: the ntap is N+ there
}

#-----------------------------------------------------------------------
# draw: the tap cell: the template's tie strips only, a ptap (pSD Activ)
#       under VSS and an ntap (Activ in NWell) under VDD, each with one
#       contact centred on its rail at the kit's contact x, as the kit's
#       cells tie their wells. Nothing else: the ties are full width and
#       centred on the rails, so the cell abuts itself and the kit's cells in
#       every orientation (N, FS, FN, S; checks/abut.py). An earlier version
#       with tall tie columns failed Act.b / pSD.b when two taps abutted and
#       CntB / Cnt.b in flipped rows (contacts off the rail centre line).
# result: none (the cell is left open in Magic for celab::util::finish)
#-----------------------------------------------------------------------
proc ::celab::celab_tap_1::draw {} {
    variable sites
    ::celab::util::begin celab_tap_1 $sites 1
}

# ----------------------------------------------------------------------
# case made by tests/cases/make_cases.tcl from cells/celab_tap_1/celab_tap_1.tcl: a Metal1 strap from the VSS rail to the VDD rail in an extra site

namespace eval ::celab::case { variable xs 0 }
rename ::celab::util::begin ::celab::case::begin_ref
proc ::celab::util::begin {name n {ties 1}} {
    set w [::celab::case::begin_ref $name [expr {$n + 1}] $ties]
    # the reference's own width, computed as begin computes it (not w - site_w,
    # whose rounding can move a centred drawing by a grid step)
    set ::celab::case::xs [::celab::util::sites $n]
    return $::celab::case::xs
}

rename ::celab::celab_tap_1::draw ::celab::celab_tap_1::draw_ref
proc ::celab::celab_tap_1::draw {} {
    ::celab::celab_tap_1::draw_ref
    upvar #0 ::celab::T T
    set x1 [expr {$::celab::case::xs + $T(tie_cont_x0)}]
    set x2 [expr {$x1 + $T(m1_wire)}]

    set x2 [expr {$x1 + $T(m1_w)}]
    ::celab::util::rect m1 $x1 $T(vss_y) $x2 $T(vdd_y)
}

