# case (independent broken answer): both NMOS drawn 0.60 um wide (the handout's T(nmos_w) is 0.74),
# in the stack order of alt/stack_swapped.cdl; the LVS row told the reference order's pin
# mismatch ("pins differ") and not the width: it must name the W against the netlist the
# layout comes nearest.
# celab_rostage_1, independent BROKEN answer (both NMOS 0.60 um wide, not 0.74): NAND2 from four single-finger devices.
# Series NMOS: VSS | A | n1 | EN | Y  (EN next to the output).
# PMOS: VDD | A | Y | EN | VDD, contacts shortened (diffcov) so that the Y
# link runs below them.
namespace eval ::celab::celab_rostage_1 {
    variable sites 4
}

proc ::celab::celab_rostage_1::draw {} {
    variable sites
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    set w [begin celab_rostage_1 $sites 1]
    set dev [list l $T(gate_l) nf 1 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0]
    set x0 0.30
    set pitch 0.51   ;# one single-finger device shifted by this shares a contact column
    set ny $T(ndiff_y1)
    set py [expr {$T(pdiff_y2) - $T(pmos_w)}]
    magic::gencell sg13g2::sg13_lv_nmos MNA w 0.60 {*}$dev
    magic::gencell sg13g2::sg13_lv_nmos MNE w 0.60 {*}$dev
    place MNA $x0 $ny
    place MNE [expr {$x0 + $pitch}] $ny
    magic::gencell sg13g2::sg13_lv_pmos MPA w $T(pmos_w) {*}$dev diffcov 52
    magic::gencell sg13g2::sg13_lv_pmos MPE w $T(pmos_w) {*}$dev diffcov 52
    place MPA $x0 $py
    place MPE [expr {$x0 + $pitch}] $py
    set ntop [expr {$ny + $T(nmos_w)}]
    # gates joined through the band
    rect poly 0.64 $ntop 0.77 $py
    rect poly 1.15 $ntop 1.28 $py
    # A gate contact left of its gate, EN gate contact left of its gate
    pcont 0.30 1.47
    rect poly 0.60 1.47 0.64 1.77
    pcont 0.95 1.47
    # VSS: NMOS left column down to the rail
    rect m1 0.32 0.10 0.58 0.70
    # VDD: PMOS outer columns up to the rail
    rect m1 0.32 2.80 0.58 3.60
    rect m1 1.34 2.80 1.60 3.60
    # Y: PMOS middle column down to a link, link to the NMOS right column
    rect m1 0.83 1.97 1.09 2.40
    rect m1 0.83 1.97 1.60 2.13
    rect m1 1.42 1.00 1.60 2.13
    pin A 0.32 1.44 0.58 1.79 input
    pin EN 0.97 1.44 1.23 1.79 input
    pin Y 1.42 1.44 1.60 1.90 output
}
