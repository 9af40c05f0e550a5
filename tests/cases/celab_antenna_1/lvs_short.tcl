# celab_antenna_1 -- antenna diode cell: one pin A and an N+/substrate diode
# from A to VSS (the kit's dantenna device generator), for a router's antenna
# repair (a diode on a long net discharges the gates it drives during
# plasma etch). The generator draws the diode inside its own P+ substrate
# ring; the ring's bottom side lies on the template's substrate tie under
# VSS and its pSD top side pSD.b below the template's PMOS pSD strip. Pin A is the diode's Metal1.

namespace eval ::celab::celab_antenna_1 {
    variable sites $::celab::T(antenna_sites)  ;# width in sites
    variable pins  {A}                          ;# signal pins
    variable lefclass "CORE ANTENNACELL"        ;# as the kit marks sg13g2_antennanp
    variable antennadiff {A}                    ;# pins whose LEF gets ANTENNADIFFAREA (tcl/celab/views.tcl)
}

#-----------------------------------------------------------------------
# draw: the antenna diode cell.
#   Ring outline: the cell less T(antenna_edge) on each side, from the
#   template's ptap bottom to pSD.b below the PMOS pSD strip (and NW.f
#   below the NWell); the diode is that box
#   less the ring (Act.b + a contact with its Activ enclosure) on each side.
# result: none (the cell is left open in Magic for celab::util::finish)
#-----------------------------------------------------------------------
proc ::celab::celab_antenna_1::draw {} {
    variable sites
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    set w [::celab::util::begin celab_antenna_1 $sites 1]
    set ring [expr {$T(activ_space) + $T(cont) + 2 * $T(cont_activ_enc)}]
    set x1 $T(antenna_edge)
    set x2 [expr {$w - $T(antenna_edge)}]
    set y1 $T(ptap_y1)
    set y2 [expr {min($T(nwell_y1) - $T(nw_ptap_sp), $T(psd_p_y1) - $T(psd_space) - $T(dantenna_psd_enc))}]
    set dw [um [expr {$x2 - $x1 - 2 * $ring}]]
    # at most as long as wide: the generator then lays its contact rows
    # along x and keeps the diode Metal1 Cnt.c inside the Activ at the bottom
    # (a taller diode gets Metal1 0.02 inside it, M1.b to the VSS rail)
    set dl [um [expr {min($y2 - $y1 - 2 * $ring, $dw)}]]
    # ebc 0: no contacts on the ring's bottom side, which lies on the tie row
    # (the template's tie contacts there stay on the kit's 0.48 um grid)
    magic::gencell sg13g2::dantenna D0 w $dw l $dl nx 1 ny 1 doports 0 vias 0 ebc 0
    set a [place D0 $x1 $y1]
    # pin A: the diode's Activ less the contact enclosure, an even number of
    # grid steps each way (the label at its centre stays on the grid)
    set e  $T(cont_activ_enc)
    set g2 [expr {2 * $T(grid)}]
    set px1 [expr {[lindex $a 0] + $ring + $e}]
    set py1 [expr {[lindex $a 1] + $ring + $e}]
    set px2 [um [expr {$px1 + $g2 * floor(($dw - 2 * $e) / $g2 + 1e-6)}]]
    set py2 [um [expr {$py1 + $g2 * floor(($dl - 2 * $e) / $g2 + 1e-6)}]]
    pin A $px1 $py1 $px2 $py2 input
}

# ----------------------------------------------------------------------
# case made by tests/cases/make_cases.tcl from cells/celab_antenna_1/celab_antenna_1.tcl: a Metal1 strap from the VSS rail to the VDD rail in an extra site

namespace eval ::celab::case { variable xs 0 }
rename ::celab::util::begin ::celab::case::begin_ref
proc ::celab::util::begin {name n {ties 1}} {
    set w [::celab::case::begin_ref $name [expr {$n + 1}] $ties]
    # the reference's own width, computed as begin computes it (not w - site_w,
    # whose rounding can move a centred drawing by a grid step)
    set ::celab::case::xs [::celab::util::sites $n]
    return $::celab::case::xs
}

rename ::celab::celab_antenna_1::draw ::celab::celab_antenna_1::draw_ref
proc ::celab::celab_antenna_1::draw {} {
    ::celab::celab_antenna_1::draw_ref
    upvar #0 ::celab::T T
    set x1 [expr {$::celab::case::xs + $T(tie_cont_x0)}]
    set x2 [expr {$x1 + $T(m1_wire)}]

    set x2 [expr {$x1 + $T(m1_w)}]
    ::celab::util::rect m1 $x1 $T(vss_y) $x2 $T(vdd_y)
}

