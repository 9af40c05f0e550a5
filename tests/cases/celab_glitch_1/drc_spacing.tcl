# celab_glitch_1 -- lab: canary capture flop (positive-edge D flip-flop, no reset).
# Q = D sampled at the rising edge of CLK. The master is written through ONE
# NMOS pass device (gate CN = !CLK): a 1 arrives at node MW only as far as
# VDD - Vth(body), and only through a device whose overdrive shrinks with VDD
# twice (gate and source both follow the supply). The keeper pull-down is
# clocked (off while the master is open), the keeper pull-up is unclocked.
# So the capture delay of a 1 grows far faster than ordinary logic as VDD
# dips and the flop stops capturing 1s near 0.8 V (tt), while ordinary gates
# still work: the canary fails first (sweep in README.md).
#
# Layout: two device chains side by side (lower case = gate, upper case =
# contact column, "x1" an uncontacted shared diffusion):
#   chain 1  NMOS  CN clk VSS m x1 clk MW cn D
#            PMOS  CN clk VDD m MW
#   chain 2  NMOS  VSS mw M clk S q VSS s Q
#            PMOS  VDD mw M cn  S q VDD s Q
# Band tracks: CLK and Q on Metal2 low (glitch_y_lo), M on Metal2 and MW on
# Metal1 in the middle (glitch_y_mid), CN on Metal2 high (glitch_y_hi);
# S on Metal1 (glitch_y_s) to the output inverter gate.

namespace eval ::celab::celab_glitch_1 {
    variable sites $::celab::T(glitch_sites)  ;# width in sites
    variable pins  {D CLK Q}                   ;# signal pins
}

#-----------------------------------------------------------------------
# gpad: a gate contact pad centred on a gate, optionally with Via1
#   gx     gate left edge in um
#   l      gate length in um
#   cy     pad (contact, via) centre y in um
#   via    1 = Via1 and Metal2 landing on the pad, 0 = Metal1 pad only
# result: list {x1 y1 x2 y2} of the Metal2 landing (of the Metal1 pad if via 0)
#-----------------------------------------------------------------------
proc ::celab::celab_glitch_1::gpad {gx l cy {via 1}} {
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    set cx [expr {$gx + $l / 2.0}]
    set p  [expr {$T(pc_pad) / 2.0}]
    set c  [expr {$T(cont) / 2.0}]
    set mw [expr {$T(pad_m1_w) / 2.0}]
    set mh [expr {$T(pad_m1_h) / 2.0}]
    rect poly [expr {$cx - $p}] [expr {$cy - $p}] [expr {$cx + $p}] [expr {$cy + $p}]
    rect pc   [expr {$cx - $c}] [expr {$cy - $c}] [expr {$cx + $c}] [expr {$cy + $c}]
    rect m1   [expr {$cx - $mw}] [expr {$cy - $mh}] [expr {$cx + $mw}] [expr {$cy + $mh}]
    if {!$via} { return [list [expr {$cx - $mw}] [expr {$cy - $mh}] [expr {$cx + $mw}] [expr {$cy + $mh}]] }
    return [via1 $cx $cy h h]
}

#-----------------------------------------------------------------------
# dev: one transistor's Activ (from the left contact column to the right
#      one, each enclosed by Cnt.c) and its gate with end caps
#   type   nmos | pmos
#   xl xr  left / right contact column left edges in um (or the diffusion
#          edge minus Cnt.c and cont for an uncontacted side: caller's box)
#   g l    gate left edge and length in um
#   w      device width in um (NMOS from ndiff_y1 up, PMOS from pdiff_y2 down)
# result: list {y1 y2} of the device's Activ
#-----------------------------------------------------------------------
proc ::celab::celab_glitch_1::dev {type xl xr g l w} {
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    set e $T(cont_activ_enc)
    if {$type eq "nmos"} {
        set y1 $T(ndiff_y1); set y2 [expr {$y1 + $w}]; set d ndiff
    } else {
        set y2 $T(pdiff_y2); set y1 [expr {$y2 - $w}]; set d pdiff
    }
    rect $d [expr {$xl - $e}] $y1 [expr {$xr + $T(cont) + $e}] $y2
    gate $type $g $l $y1 $y2
    return [list $y1 $y2]
}

#-----------------------------------------------------------------------
# col: a contact column over the narrower of the devices beside it
#   type   ndc | pdc
#   x      column left edge in um
#   w      narrower device width in um
# result: list {y1 y2} of the column's Metal1 (contacts + M1.c1 end caps)
#-----------------------------------------------------------------------
proc ::celab::celab_glitch_1::col {type x w} {
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    set e $T(cont_activ_enc)
    if {$type eq "ndc"} {
        set y1 [expr {$T(ndiff_y1) + $e}]; set y2 [expr {$T(ndiff_y1) + $w - $e}]
    } else {
        set y2 [expr {$T(pdiff_y2) - $e}]; set y1 [expr {$T(pdiff_y2) - $w + $e}]
    }
    dcont $type $x $y1 $y2
    return [list [expr {$y1 - $T(m1_end_enc)}] [expr {$y2 + $T(m1_end_enc)}]]
}

#-----------------------------------------------------------------------
# even: bottom of a pin pad below a given top, at or above y1, such that the
#       pad height is an even number of grid steps (the label sits at the
#       pad centre, which then stays on the grid)
#   y1 y2  lowest allowed bottom and the top in um
# result: bottom in um
#-----------------------------------------------------------------------
proc ::celab::celab_glitch_1::even {y1 y2} {
    set g2 [expr {2 * $::celab::T(grid)}]
    return [::celab::util::um [expr {$y2 - $g2 * floor(($y2 - $y1) / $g2 + 1e-6)}]]
}

#-----------------------------------------------------------------------
# draw: the canary flop (see the file header for the floor plan)
# result: none (the cell is left open in Magic for celab::util::finish)
#-----------------------------------------------------------------------
proc ::celab::celab_glitch_1::draw {} {
    variable sites
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    set w [::celab::util::begin celab_glitch_1 $sites 1]
    set e  $T(cont_activ_enc)
    set c  $T(cont)
    set s  $T(cont_gate_sp)
    set sw $T(cont_gate_wide)
    set L  $T(gate_l)
    set LK $T(glitch_keep_l)
    set hs [expr {($T(strap_w) - $c) / 2.0}]
    set wn $T(glitch_wn); set wp $T(glitch_wp); set wk $T(glitch_wk)
    set wn1 $T(nmos_w);   set wp1 $T(pmos_w)
    set ylo $T(glitch_y_lo); set ymid $T(glitch_y_mid); set yhi $T(glitch_y_hi); set ys $T(glitch_y_s)
    set hw [expr {$T(rail_w) / 2.0}]
    #--- x, chain 1: CN clk VSS m x1 clk MW cn D (PMOS CN clk VDD m MW)
    set a0  [expr {$T(activ_x_margin) + $e}]
    set g0  [expr {$a0 + $c + $sw}]
    set a1  [expr {$g0 + $L + $sw}]                      ;# CLK pad clears the VSS column
    set g1  [expr {$a1 + $c + $T(cont_gate_step)}]
    set aP  [expr {$g1 + $L + $sw}]                      ;# MW, PMOS only
    # x1: uncontacted; the next gate's pad clears g1's poly by Gat.b
    set g2  [expr {$g1 + $L + $T(poly_space) + $T(pc_pad) / 2.0 - $L / 2.0}]
    set a3  [expr {$g2 + $L + $sw}]
    set g3  [expr {$a3 + $c + $sw}]
    set a4  [expr {$g3 + $L + $s}]
    #--- chain 2: VSS mw M clk/cn S q VSS s Q
    set b0  [expr {$a4 + $c + 2 * $e + $T(activ_space)}]
    set h0  [expr {$b0 + $c + $s}]
    set b1  [expr {$h0 + $L + $sw}]
    set h1  [expr {$b1 + $c + $sw}]
    set b2  [expr {$h1 + $L + $sw}]
    set h2  [expr {$b2 + $c + $T(cont_gate_step)}]      ;# long gate: its centred pad clears the S strap
    set b3  [expr {$h2 + $LK + $T(cont_gate_step)}]
    set h3  [expr {$b3 + $c + $sw}]
    set b4  [expr {$h3 + $L + $sw}]
    set xend [expr {$b4 + $c + $e + $T(activ_x_margin)}]
    puts "celab_glitch_1: Activ end [format %.3f $xend] um of $w um"
    if {$xend > $w + 1e-6} { error "celab_glitch_1: needs [format %.3f $xend] um > $w um" }
    #--- devices (Activ per device, gates with end caps)
    set ny1 $T(ndiff_y1); set py2 $T(pdiff_y2)
    dev nmos $a0 $a1 $g0 $L $wn                         ;# MN0 CN = !CLK
    dev pmos $a0 $a1 $g0 $L $wp                         ;# MP0
    dev nmos $a1 $a3 $g1 $L $wn                         ;# MN1 X1-M-VSS and MN2 MW-CLK-X1 (one Activ)
    gate nmos $g2 $L $ny1 [expr {$ny1 + $wn}]
    dev pmos $a1 $aP $g1 $L $wk                         ;# MP1 keeper pull-up MW-M-VDD
    dev nmos $a3 $a4 $g3 $L $wn                         ;# MN3 pass MW-CN-D
    dev nmos $b0 $b1 $h0 $L $wn1                        ;# MN4 master inverter M = !MW
    dev pmos $b0 $b1 $h0 $L $wp                         ;# MP4
    dev nmos $b1 $b2 $h1 $L $wn                         ;# MN5 slave pass (CLK)
    dev pmos $b1 $b2 $h1 $L $wp                         ;# MP5 slave pass (CN)
    dev nmos $b2 $b3 $h2 $LK $wk                        ;# MN6 slave keeper S = !Q
    dev pmos $b2 $b3 $h2 $LK $wk                        ;# MP6
    dev nmos $b3 $b4 $h3 $L $wn1                        ;# MN7 output Q = !S
    dev pmos $b3 $b4 $h3 $L $wp1                        ;# MP7
    #--- shared gates: one poly from NMOS to PMOS
    foreach {g l nw pw} [list $g0 $L $wn $wp $g1 $L $wn $wk $h0 $L $wn1 $wp $h2 $LK $wk $wk $h3 $L $wn1 $wp1] {
        rect poly $g [expr {$ny1 + $nw}] [expr {$g + $l}] [expr {$py2 - $pw}]
    }
    #--- rail columns
    foreach {x nw pw} [list $a1 $wn $wk $b0 $wn1 $wp $b3 $wk $wk] {
        lassign [col ndc $x $nw] n1 n2
        rect m1 $x $T(vss_y) [expr {$x + $c}] $n2
        lassign [col pdc $x $pw] p1 p2
        rect m1 $x $p1 [expr {$x + $c}] $T(vdd_y)
    }
    #--- strapped columns (NMOS to PMOS): CN, M, S, Q
    foreach {x nw pw} [list $a0 $wn $wp $b1 $wn $wp $b2 $wk $wk $b4 $wn1 $wp1] {
        lassign [col ndc $x $nw] n1 n2
        lassign [col pdc $x $pw] p1 p2
        rect m1 [expr {$x - $hs}] $n1 [expr {$x + $c + $hs}] $p2
    }
    #--- MW: NMOS column a3 and PMOS column aP, Metal1 on the middle track
    #    to the master inverter gate pad
    set hm [expr {$T(m1_w) / 2.0}]
    lassign [col ndc $a3 $wn] n1 n2
    rect m1 [expr {$a3 - $hs}] $n1 [expr {$a3 + $c + $hs}] [expr {$ymid + $hm}]
    lassign [col pdc $aP $wk] p1 p2
    rect m1 [expr {$aP - $hs}] [expr {$ymid - $hm}] [expr {$aP + $c + $hs}] $p2
    set pm [gpad $h0 $L $ymid 0]
    rect m1 [expr {$aP - $hs}] [expr {$ymid - $hm}] [lindex $pm 2] [expr {$ymid + $hm}]
    #--- D: the pass device's outer column, pin on its Metal1 below the MW track
    lassign [col ndc $a4 $wn] n1 n2
    set dtop [expr {$ymid - $hm - $T(m1_space)}]
    #--- CLK: Metal2 on the low track, chain 1 inverter gate, keeper stack
    #    gate, slave NMOS pass gate
    set k0 [gpad $g0 $L $ylo]
    set k2 [gpad $g2 $L $ylo]
    rect poly $g2 [expr {$ny1 + $wn}] [expr {$g2 + $L}] $ylo
    set k1 [gpad $h1 $L $ylo]
    rect poly $h1 [expr {$ny1 + $wn}] [expr {$h1 + $L}] $ylo
    rect m2 [lindex $k0 0] [lindex $k0 1] [lindex $k1 2] [lindex $k0 3]
    #--- CN: Metal2 on the high track, from its strap to the pass gate and
    #    the slave PMOS pass gate
    set cA0 [expr {$a0 + $c / 2.0}]
    set v0 [via1 $cA0 $yhi v h]
    set n3 [gpad $g3 $L $yhi]
    rect poly $g3 [expr {$ny1 + $wn}] [expr {$g3 + $L}] $yhi
    set p1 [gpad $h1 $L $yhi]
    rect poly $h1 $yhi [expr {$h1 + $L}] [expr {$py2 - $wp}]
    rect m2 [lindex $v0 0] [lindex $v0 1] [lindex $p1 2] [lindex $v0 3]
    #--- M: Metal2 on the middle track from the keeper gate pad to its strap
    set m0 [gpad $g1 $L $ymid]
    set vm [via1 [expr {$b1 + $c / 2.0}] $ymid v h]
    rect m2 [lindex $m0 0] [lindex $m0 1] [lindex $vm 2] [lindex $m0 3]
    #--- S: Metal1 from its strap to the output inverter gate
    set ps [gpad $h3 $L $ys 0]
    rect m1 $b2 [expr {$ys - $hm}] [lindex $ps 2] [expr {$ys + $hm}]
    #--- Q: Metal2 on the low track from its strap to the slave keeper gate
    set q0 [gpad $h2 $LK $ylo]
    set vq [via1 [expr {$b4 + $c / 2.0}] $ylo v h]
    rect m2 [lindex $q0 0] [lindex $q0 1] [lindex $vq 2] [lindex $q0 3]
    #--- pins (last: no later paint over the labelled Metal1)
    set pmw [expr {$T(pad_m1_w) / 2.0}]
    set cg0 [expr {$g0 + $L / 2.0}]
    set py [expr {$ylo + $T(via1) / 2.0 + $T(via1_m1_side)}]
    pin CLK [expr {$cg0 - $pmw}] $py [expr {$cg0 + $pmw}] [expr {$py + $T(pc_pad)}] input
    pin D [expr {$a4 - $hs}] [even $n1 $dtop] [expr {$a4 + $c + $hs}] $dtop input
    set qy [expr {$ylo + $T(via1) / 2.0 + $T(via1_m1_enc)}]
    pin Q [expr {$b4 - $hs}] [even $qy [expr {$ys + $hm}]] [expr {$b4 + $c + $hs}] [expr {$ys + $hm}] output
}

# ----------------------------------------------------------------------
# case made by tests/cases/make_cases.tcl from cells/celab_glitch_1/celab_glitch_1.tcl: two Metal1 shapes m1_space/2 apart in an extra site

namespace eval ::celab::case { variable xs 0 }
rename ::celab::util::begin ::celab::case::begin_ref
proc ::celab::util::begin {name n {ties 1}} {
    set w [::celab::case::begin_ref $name [expr {$n + 1}] $ties]
    # the reference's own width, computed as begin computes it (not w - site_w,
    # whose rounding can move a centred drawing by a grid step)
    set ::celab::case::xs [::celab::util::sites $n]
    return $::celab::case::xs
}

rename ::celab::celab_glitch_1::draw ::celab::celab_glitch_1::draw_ref
proc ::celab::celab_glitch_1::draw {} {
    ::celab::celab_glitch_1::draw_ref
    upvar #0 ::celab::T T
    set x1 [expr {$::celab::case::xs + $T(tie_cont_x0)}]
    set x2 [expr {$x1 + $T(m1_wire)}]

    ::celab::util::rect m1 $x1 $T(ndiff_y1) $x2 $T(pin_y1)
    ::celab::util::rect m1 $x1 [expr {$T(pin_y1) + $T(m1_space) / 2.0}] $x2 $T(pdiff_y2)
}

