# case (independent answer, written from the handout only): a valid NAND-pair latch,
# eight single-finger gencells, Q on Metal1, Q_N on Metal2; its SET_B pad is an odd number
# of grid steps wide, so util::pin put the label half a step off the grid and the template
# check failed it: it must grade pass.
# celab_alarm_1, independent answer: NAND-pair latch from eight single-finger
# devices (four NMOS sharing their columns, four PMOS sharing theirs).
# NMOS: Q | SET_B | n1 | Q_N | VSS | Q | n2 | RESET_B | Q_N
# PMOS: VDD | SET_B | Q | Q_N | VDD | Q | Q_N | RESET_B | VDD
# Q is wired on Metal1 (one track between the gate contacts and the PMOS),
# Q_N on Metal2 from the Q_N-gate (second) contact to both of its drains.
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
    foreach n {MNS MNFB MNFA MNR} p {MPS MPFB MPFA MPR} {
        set x [expr {$x0 + 0.51 * $i}]
        magic::gencell sg13g2::sg13_lv_nmos $n w $T(nmos_w) {*}$dev diffcov 0
        place $n $x $ny
        magic::gencell sg13g2::sg13_lv_pmos $p w $T(pmos_w) {*}$dev diffcov 75
        place $p $x $py
        # the gate runs on through the band
        set gx [expr {$x + 0.34}]
        rect poly $gx [expr {$ny + $T(nmos_w)}] [expr {$gx + $T(gate_l)}] $py
        incr i
    }
    # gate contacts, one row, each pad right of its gate
    foreach x {0.61 1.12 1.60 2.08} { pcont $x 1.40 }
    # VSS and VDD
    rect m1 1.31 0.10 1.57 0.90
    foreach x {0.29 1.31 2.33} { rect m1 $x 2.90 [expr {$x + 0.26}] 3.60 }
    # Q: NMOS left column, PMOS Q column and the Q gate (third) on Metal1
    rect m1 0.29 0.83 0.45 2.00
    rect m1 0.29 1.84 1.88 2.00
    rect m1 0.80 1.84 1.06 2.30
    rect m1 1.62 1.47 1.88 2.00
    # Q_N: second gate, PMOS Q_N column and NMOS right column on Metal2
    via1 1.27 1.55 h h
    via1 1.95 2.60 v v
    via1 2.46 0.96 v v
    rect m2 1.125 1.45 2.05 1.65
    # Metal1 area (M1.d): the stack nodes, the Q_N landing and column
    rect m1 0.80 0.70 1.06 1.09
    rect m1 1.82 0.70 2.08 1.09
    rect m1 1.125 1.30 1.415 1.655
    rect m1 2.33 0.60 2.59 1.105
    rect m2 1.85 0.86 2.05 2.745
    rect m2 1.85 0.86 2.56 1.06
    pin SET_B 0.63 1.30 0.945 1.66 input
    pin RESET_B 2.10 1.30 2.40 1.66 input
    pin Q 0.29 1.20 0.45 1.80 output
    pin Q_N 1.82 2.25 2.08 2.95 output
}
