# celab_tap_1 -- lab 1: well and substrate tap, no logic.
# Ties the substrate to VSS and the NWell to VDD for rows of cells that carry
# no ties of their own (latch-up rules LU.a / LU.b).

namespace eval ::celab::celab_tap_1 {
    variable sites $::celab::T(tap_sites)   ;# width in sites
    variable pins  {}                        ;# no signal pins
    variable psd_p 0                         ;# no pSD over the PMOS area: the ntap is N+ there
}

#-----------------------------------------------------------------------
# draw: the tap cell. Tall ptap under VSS and ntap under VDD, each a
#       column of contacts strapped to its rail by Metal1.
# result: none (the cell is left open in Magic for celab::util::finish)
#-----------------------------------------------------------------------
proc ::celab::celab_tap_1::draw {} {
    variable sites
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::rect
    set w [::celab::util::begin celab_tap_1 $sites 1]
    # contact column centred in the site, as the kit's tie contacts
    set cx1 $T(tie_cont_x0)
    set cx2 [expr {$cx1 + $T(cont)}]
    set ax1 [expr {$cx1 - $T(cont_activ_enc)}]
    set ax2 [expr {$cx2 + $T(cont_activ_enc)}]
    # ptap: from the VSS tie up to the NMOS device top; its pSD comes from
    # the tie strip hint and the psd type itself
    set py2 [expr {$T(ndiff_y1) + $T(nmos_w)}]
    rect psd $ax1 $T(ptap_y1) $ax2 $py2
    rect psc $cx1 [expr {$T(ptap_y2) - $T(cont)}] $cx2 [expr {$py2 - $T(cont_activ_enc)}]
    rect m1 $cx1 0 $cx2 [expr {$py2 - $T(cont_activ_enc) + $T(m1_end_enc)}]
    # ntap: from the PMOS device bottom up to the VDD tie, inside NWell
    set ny1 [expr {$T(pdiff_y2) - $T(pmos_w)}]
    rect nsd $ax1 $ny1 $ax2 $T(ntap_y2)
    rect nsc $cx1 [expr {$ny1 + $T(cont_activ_enc)}] $cx2 [expr {$T(ntap_y1) + $T(cont)}]
    rect m1 $cx1 [expr {$ny1 + $T(cont_activ_enc) - $T(m1_end_enc)}] $cx2 $T(vdd_y)
}
