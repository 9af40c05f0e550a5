# case (independent answer, logically right): the latch with both NMOS stacks in the other
# order (feedback gates next to the outputs); the lab accepts only celab_alarm_1.cdl's order,
# so LVS fails, and the row must say that both stacks are swapped.
# celab_alarm_1, independent answer with the other stack order: the feedback
# NMOS next to the outputs, the inputs next to the shared VSS column.
# NMOS: Q | Q_N | n1 | SET_B | VSS | RESET_B | n2 | Q | Q_N
# PMOS: VDD | Q_N | Q | SET_B | VDD | RESET_B | Q_N | Q | VDD
namespace eval ::celab::celab_alarm_1 {
    variable sites 6
}

proc ::celab::celab_alarm_1::draw {} {
    variable sites
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    set w [begin celab_alarm_1 $sites 1]
    set dev [list l $T(gate_l) nf 1 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0]
    set x0 0.27
    set ny $T(ndiff_y1)
    set py [expr {$T(pdiff_y2) - $T(pmos_w)}]
    set i 0
    foreach n {MNFB MNS MNR MNFA} p {MPFB MPS MPR MPFA} {
        set x [expr {$x0 + 0.51 * $i}]
        magic::gencell sg13g2::sg13_lv_nmos $n w $T(nmos_w) {*}$dev diffcov 0
        place $n $x $ny
        magic::gencell sg13g2::sg13_lv_pmos $p w $T(pmos_w) {*}$dev diffcov 75
        place $p $x $py
        set gx [expr {$x + 0.34}]
        rect poly $gx [expr {$ny + $T(nmos_w)}] [expr {$gx + $T(gate_l)}] $py
        incr i
    }
    foreach x {0.64 1.12 1.60 2.08} { pcont $x 1.40 }
    rect m1 1.31 0.10 1.57 0.90
    foreach x {0.29 1.31 2.33} { rect m1 $x 2.90 [expr {$x + 0.26}] 3.60 }
    # Q on Metal1 to the fourth gate
    rect m1 0.29 0.83 0.45 2.00
    rect m1 0.29 1.84 2.36 2.00
    rect m1 0.80 1.84 1.06 2.30
    rect m1 2.10 1.47 2.36 2.00
    # Q_N on Metal2 from the first gate
    via1 0.79 1.55 h h
    via1 1.95 2.60 v v
    via1 2.46 0.96 v v
    rect m2 0.645 1.45 2.05 1.65
    rect m2 1.85 0.86 2.05 2.745
    rect m2 1.85 0.86 2.56 1.06
    rect m1 0.80 0.70 1.06 1.09
    rect m1 1.82 0.70 2.08 1.09
    rect m1 0.645 1.30 0.935 1.655
    rect m1 2.33 0.60 2.59 1.105
    pin SET_B 1.14 1.30 1.40 1.66 input
    pin RESET_B 1.62 1.30 1.88 1.66 input
    pin Q 0.29 1.20 0.45 1.80 output
    pin Q_N 1.82 2.25 2.08 2.95 output
}
