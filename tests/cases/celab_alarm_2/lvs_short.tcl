# celab_alarm_2 -- lab: sticky alarm latch, active-low set and reset, x2 drive.
# The cross-coupled NAND2 pair of celab_alarm_1, Q = !(SET_B & Q_N) and
# Q_N = !(RESET_B & Q), with every device doubled for a wide alarm net. Each
# NAND is one NMOS and one PMOS from the kit's generators (nf 4, separate
# gates, gate order fb in in fb):
#   NMOS  VSS -fb- n1 -in- OUT -in- n1' -fb- VSS     (input next to the output)
#   PMOS  VDD -fb- OUT -in- VDD -in- OUT -fb- VDD
# left NAND: in SET_B, fb Q_N, OUT Q; right NAND: in RESET_B, fb Q, OUT Q_N.
# The feedback gates of each NAND are joined by a GatPoly bar above its PMOS;
# their contacts sit side by side in the gap between the two NANDs, the left
# one on a high row fed by Q_N, the right one on a low row fed by Q.

namespace eval ::celab::celab_alarm_2 {
    variable sites $::celab::T(alarm2_sites)  ;# width in sites
    variable pins  {SET_B RESET_B Q Q_N}       ;# signal pins
}

#-----------------------------------------------------------------------
# span: Metal1 of a generator contact column (the contact span, the Activ
#       height less 2e times diffcov/100, centred), widened to the grid
#   y1 y2  device Activ bottom and top in um;  cov  diffcov in %
# result: list {bottom top} in um
#-----------------------------------------------------------------------
proc ::celab::celab_alarm_2::span {y1 y2 cov} {
    upvar #0 ::celab::T T
    set h [expr {($y2 - $y1 - 2 * $T(cont_activ_enc)) * $cov / 200.0}]
    set m [expr {($y1 + $y2) / 2.0}]
    set g $T(grid)
    return [list [expr {floor(($m - $h) / $g + 1e-6) * $g}] [expr {ceil(($m + $h) / $g - 1e-6) * $g}]]
}

#-----------------------------------------------------------------------
# draw: the x2 alarm latch.
# result: none (the cell is left open in Magic for celab::util::finish)
#-----------------------------------------------------------------------
proc ::celab::celab_alarm_2::draw {} {
    variable sites
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    set w [::celab::util::begin celab_alarm_2 $sites 1]
    set e  $T(cont_activ_enc)
    set c  $T(cont)
    set s  $T(cont_gate_sp)
    set l  $T(gate_l)
    set me $T(m1_end_enc)
    set ms $T(m1_space)
    set mw $T(m1_w)
    set pe $T(cont_poly_enc)
    set p  $T(pc_pad)
    set wn $T(nmos_w);  set wp $T(alarm2_pmos_w)
    set ny1 $T(alarm2_ndiff_y1);  set ny2 [expr {$ny1 + $wn}]
    set py2 $T(alarm2_pdiff_y2);  set py1 [expr {$py2 - $wp}]
    set pitch [expr {$c + 2 * $s + $l}]
    # x: two 4-gate Activs one Act.b apart, centred
    set la [expr {2 * $e + 5 * $c + 4 * (2 * $s + $l)}]
    set ax [um [expr {($w - 2 * $la - $T(activ_space)) / 2.0}]]
    set bx [expr {$ax + $la + $T(activ_space)}]
    foreach side {L R} x0 [list $ax $bx] {
        set C$side {}; set G$side {}
        for {set i 0} {$i < 5} {incr i} { lappend C$side [expr {$x0 + $e + $i * $pitch}] }
        for {set i 0} {$i < 4} {incr i} { lappend G$side [expr {[lindex [set C$side] $i] + $c + $s}] }
    }
    set dev [list l $l nf 4 conn_gates 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0]
    foreach side {L R} x0 [list $ax $bx] {
        magic::gencell sg13g2::sg13_lv_nmos MN$side w $wn diffcov $T(alarm2_ncov) {*}$dev
        place MN$side $x0 $ny1
        magic::gencell sg13g2::sg13_lv_pmos MP$side w $wp diffcov $T(alarm2_pcov) {*}$dev
        place MP$side $x0 $py1
    }
    set gates [concat $GL $GR]
    foreach g $gates { rect poly $g $ny2 [expr {$g + $l}] $py1 }
    # feedback bars above each PMOS (gates 0 and 3 of each NAND)
    set bb2 [expr {$T(ntap_y1) - $T(poly_activ_sp)}];  set bb1 [expr {$bb2 - $l}]
    if {$py2 + $T(poly_endcap) + $T(poly_space) > $bb1} { error "celab_alarm_2: no room for the feedback bars" }
    foreach G [list $GL $GR] {
        foreach i {0 3} { set g [lindex $G $i]; rect poly $g $py2 [expr {$g + $l}] $bb2 }
        rect poly [lindex $G 0] $bb1 [expr {[lindex $G 3] + $l}] $bb2
    }
    # levels (bottom to top): contact Metal1, low contact row (also the
    # output jog), high contact row, output strap under the PMOS cuts
    lassign [span $ny1 $ny2 $T(alarm2_ncov)] nmb nmt
    lassign [span $py1 $py2 $T(alarm2_pcov)] pmb pmt
    set lo [um [expr {max($nmt + $ms, $ny2 + $T(cont_poly_act))}]]
    set hi [expr {$lo + $c + $ms}]
    set s1 [expr {$hi + $c + $ms}];  set s2 [expr {$s1 + $mw}]
    if {$hi + $c > $py1 - $T(cont_poly_act) || $s2 + $ms > $pmb} {
        error "celab_alarm_2: band levels do not fit"
    }
    set col {{x y1 y2} {
        upvar 1 c c me me
        ::celab::util::rect m1 [expr {$x - $me}] $y1 [expr {$x + $c + $me}] $y2
    }}
    set rail [expr {$T(vss_y) + $T(rail_w) / 2.0 + $ms}]
    set nlow [expr {$nmt + $ms}]           ;# lowest band Metal1 over a stack node
    foreach C [list $CL $CR] {
        # supplies: NMOS columns 0, 4 to VSS; PMOS columns 0, 2, 4 to VDD
        foreach i {0 4} { apply $col [lindex $C $i] $T(vss_y) $nmt }
        foreach i {0 2 4} { apply $col [lindex $C $i] $pmb $T(vdd_y) }
        # stack nodes (NMOS 1, 3): no wiring; Metal1 down to a space above
        # the rail for M1.d
        foreach i {1 3} { apply $col [lindex $C $i] $rail $nmt }
        # output: PMOS columns 1, 3 to a strap under the VDD cuts
        foreach i {1 3} { apply $col [lindex $C $i] $s1 $pmt }
        rect m1 [expr {[lindex $C 1] - $me}] $s1 [expr {[lindex $C 3] + $c + $me}] $s2
        # output NMOS column 2 up to the low row
        apply $col [lindex $C 2] $nmb [expr {$lo + $c}]
    }
    set xq [lindex $CL 3];  set xn [lindex $CR 1]
    # Q: jog on the low row from NMOS column 2 to column 3, wide from a space
    # over the stack node to the low row, 0.16 wide up to the strap
    rect m1 [expr {[lindex $CL 2] - $me}] $lo [expr {$xq + $c}] [expr {$lo + $c}]
    rect m1 [expr {$xq - $me}] $nlow [expr {$xq + $c + $me}] [expr {$lo + $c}]
    rect m1 $xq $lo [expr {$xq + $c}] $s2
    # Q_N: jog on the low row from NMOS column 2 to column 1 (0.16 wide at
    # the left), wide from the high row to the strap
    rect m1 $xn $lo [expr {[lindex $CR 2] + $c + $me}] [expr {$lo + $c}]
    rect m1 $xn $lo [expr {$xn + $c}] $s2
    rect m1 [expr {$xn - $me}] $hi [expr {$xn + $c + $me}] $s2
    # feedback contacts in the gap: left NAND's (Q_N) on the high row, a
    # space right of the Q wire; right NAND's (Q) on the low row, a space
    # left of the Q_N wire
    set fl [expr {$xq + $c + $ms + $me}]
    set fr [expr {$xn - $ms - $me - $c}]
    set gl3 [lindex $GL 3];  set gr0 [lindex $GR 0]
    if {$fr - $pe - ($fl + $c + $pe) < $T(poly_space)} { error "celab_alarm_2: feedback pads too close" }
    rect poly $gl3 [expr {$hi - $pe}] [expr {$fl + $c + $pe}] [expr {$hi + $c + $pe}]
    rect pc $fl $hi [expr {$fl + $c}] [expr {$hi + $c}]
    rect poly [expr {$fr - $pe}] [expr {$lo - $pe}] [expr {$gr0 + $l}] [expr {$lo + $c + $pe}]
    rect pc $fr $lo [expr {$fr + $c}] [expr {$lo + $c}]
    # Q low track to the right pad; Q_N high track to the left pad
    rect m1 $xq $lo [expr {$fr + $c + $me}] [expr {$lo + $c}]
    rect m1 [expr {$fl - $me}] $hi [expr {$xn + $c}] [expr {$hi + $c}]
    # inputs: GatPoly bar over the output column on the high row, its
    # contact joined to a pin beside the stack-node column away from the gap
    set py [expr {$hi + $c}]
    foreach G [list $GL $GR] C [list $CL $CR] side {L R} {
        rect poly [lindex $G 1] [expr {$hi - $pe}] [expr {[lindex $G 2] + $l}] [expr {$hi + $c + $pe}]
        set x [lindex $C 2]
        rect pc $x $hi [expr {$x + $c}] [expr {$hi + $c}]
        if {$side eq "L"} {
            set p1 [expr {[lindex $C 0] - $me}];  set p2 [expr {$x - $me - $ms}]
            rect m1 $p1 $hi [expr {$x + $c + $me}] $py
        } else {
            set p1 [expr {$x + $c + $me + $ms}];  set p2 [expr {[lindex $C 4] + $c + $me}]
            rect m1 [expr {$x - $me}] $hi $p2 $py
        }
        set pin$side [list $p1 $nlow $p2 $py]
    }
    # pin heights an even number of grid steps (the label at the centre on the grid)
    set g2 [expr {2 * $T(grid)}]
    set ev {{y1 y2} { upvar 1 g2 g2; ::celab::util::um [expr {$y1 + $g2 * floor(($y2 - $y1) / $g2 + 1e-6)}] }}
    lassign $pinL a b cc d;  pin SET_B $a [expr {$d - ([apply $ev $b $d] - $b)}] $cc $d input
    lassign $pinR a b cc d;  pin RESET_B $a [expr {$d - ([apply $ev $b $d] - $b)}] $cc $d input
    pin Q [expr {$xq - $me}] $nlow [expr {$xq + $c + $me}] [apply $ev $nlow [expr {$lo + $c}]] output
    pin Q_N [expr {$xn - $me}] $hi [expr {$xn + $c + $me}] [apply $ev $hi $s2] output
}

# ----------------------------------------------------------------------
# case made by tests/cases/make_cases.tcl from cells/celab_alarm_2/celab_alarm_2.tcl: a Metal1 strap from the VSS rail to the VDD rail in an extra site

namespace eval ::celab::case { variable xs 0 }
rename ::celab::util::begin ::celab::case::begin_ref
proc ::celab::util::begin {name n {ties 1}} {
    set w [::celab::case::begin_ref $name [expr {$n + 1}] $ties]
    # the reference's own width, computed as begin computes it (not w - site_w,
    # whose rounding can move a centred drawing by a grid step)
    set ::celab::case::xs [::celab::util::sites $n]
    return $::celab::case::xs
}

rename ::celab::celab_alarm_2::draw ::celab::celab_alarm_2::draw_ref
proc ::celab::celab_alarm_2::draw {} {
    ::celab::celab_alarm_2::draw_ref
    upvar #0 ::celab::T T
    set x1 [expr {$::celab::case::xs + $T(tie_cont_x0)}]
    set x2 [expr {$x1 + $T(m1_wire)}]

    set x2 [expr {$x1 + $T(m1_w)}]
    ::celab::util::rect m1 $x1 $T(vss_y) $x2 $T(vdd_y)
}

