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
# Layout: the fourteen transistors are the kit's device generators
# (magic::gencell sg13g2::sg13_lv_nmos / sg13_lv_pmos, separate gates), one
# generator cell per width and length, Act.b apart (lower case = gate, upper
# case = contact column):
#   NMOS  CN clk VSS m X1 clk MW cn D | M clk S | M mw VSS s Q | VSS q S
#   PMOS  CN clk VDD | VDD m MW | VDD mw M cn S  | VDD s Q | VDD q S
# Wiring on Metal1 and GatPoly only (no Metal2):
#   - CLK: a GatPoly runner under the NMOS row joins the three NMOS CLK gates
#     (the 0.42 um devices stand on it: their Activ is raised); the clock
#     inverter's gate runs straight up to its PMOS; the CLK pin is a pad on it.
#   - CN: the clock inverter's strap, a Metal1 track to a pad, then a GatPoly
#     line through the band under the MW and M straps to the pass device gate
#     (cn, NMOS) and the slave PMOS gate (cn, from above).
#   - M: a GatPoly line over the CN one joins the keeper gates (MN1, MP1) and
#     runs under the MW strap to a pad, Metal1 on to the M strap; the two NMOS
#     M columns are joined under the NMOS row (a Metal1 track).
#   - MW: the MW strap up to a pad over the PMOS row, a GatPoly runner over the
#     PMOS row to the master inverter gates (MP4 from above, MN4 through a gap
#     in the PMOS row).
#   - S: the slave strap on Metal1 to the output inverter gate; the keeper's S
#     column joins the output inverter gate by a runner over the PMOS row.
#   - Q: its strap (the Q pin) on Metal1 to a pad on the keeper gate.

namespace eval ::celab::celab_glitch_1 {
    variable sites $::celab::T(glitch_sites)  ;# width in sites
    variable pins  {D CLK Q}                   ;# signal pins
}

#-----------------------------------------------------------------------
# dev: one generator device with separate gates, its Activ lower-left at x y
#   type   nmos | pmos
#   name   instance name
#   w l nf width, length (um) and fingers
#   x y    Activ lower-left corner in um
# result: list {x1 y1 x2 y2} of its Activ in um
#-----------------------------------------------------------------------
proc ::celab::celab_glitch_1::dev {type name w l nf x y} {
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf conn_gates 0 \
        viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0
    return [::celab::util::place $name $x $y]
}

#-----------------------------------------------------------------------
# cols: contact column left edges of a generator device
#   x1     its Activ left edge in um
#   l nf   gate length and fingers
# result: list of nf + 1 column left edges in um
#-----------------------------------------------------------------------
proc ::celab::celab_glitch_1::cols {x1 l nf} {
    upvar #0 ::celab::T T
    set p [expr {$T(cont) + 2 * $T(cont_gate_sp) + $l}]
    set r {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend r [::celab::util::um [expr {$x1 + $T(cont_activ_enc) + $i * $p}]]
    }
    return $r
}

#-----------------------------------------------------------------------
# pcon: a GatPoly contact: the cut, its GatPoly enclosure and its Metal1
#   cx cy  cut lower-left corner in um
#   dir    h | v: Metal1 end enclosure (M1.c1) on the left/right or on the
#          bottom/top sides of the cut (none on the other two)
# result: none
#-----------------------------------------------------------------------
proc ::celab::celab_glitch_1::pcon {cx cy dir} {
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    set c $T(cont); set pe $T(cont_poly_enc); set me $T(m1_end_enc)
    rect poly [expr {$cx - $pe}] [expr {$cy - $pe}] [expr {$cx + $c + $pe}] [expr {$cy + $c + $pe}]
    rect pc $cx $cy [expr {$cx + $c}] [expr {$cy + $c}]
    if {$dir eq "h"} {
        rect m1 [expr {$cx - $me}] $cy [expr {$cx + $c + $me}] [expr {$cy + $c}]
    } else {
        rect m1 $cx [expr {$cy - $me}] [expr {$cx + $c}] [expr {$cy + $c + $me}]
    }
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
    set L  $T(gate_l)
    set LK $T(glitch_keep_l)
    set pe $T(cont_poly_enc)
    set me $T(m1_end_enc)
    set ms $T(m1_space)
    set gs $T(poly_space)
    set gd $T(poly_activ_sp)
    set ec $T(poly_endcap)
    set sp $T(activ_space)
    set pp $T(pc_pad)
    set wn $T(glitch_wn); set wp $T(glitch_wp); set wk $T(glitch_wk)
    set wn1 $T(nmos_w);   set wp1 $T(pmos_w)
    set hr [expr {$T(rail_w) / 2.0}]
    #--- y: the runners under the NMOS row and over the PMOS row, the rows
    set r1 [expr {$T(ptap_y2) + $gd}];  set r2 [expr {$r1 + $L}]      ;# CLK runner
    set t2 [expr {$T(ntap_y1) - $gd}];  set t1 [expr {$t2 - $L}]      ;# MW and S runners
    set nyr [expr {$r2 + $gs + $ec}]          ;# 0.42 um NMOS over the CLK runner
    set ny  $T(ndiff_y1)                      ;# 0.74 / 0.30 um NMOS (not over it)
    set pyr [expr {$t1 - $gs - $ec}]          ;# PMOS top under a runner
    set py  $T(pdiff_y2)                      ;# PMOS top elsewhere
    set tcy [expr {$T(vdd_y) - $hr - $ms - $c}]                       ;# top pad cut bottom
    set pyl [expr {$tcy - $pe - $gs - $ec}]   ;# PMOS top beside a top pad
    set bt1 [expr {$T(vss_y) + $hr + $T(m1_space_run)}];  set bt2 [expr {$bt1 + $T(m1_w)}]   ;# M track under the NMOS row (M1.e along the rail)
    if {$nyr + $e < $bt2 + $ms - 1e-6} { error "celab_glitch_1: NMOS contacts too close to the M track" }
    #--- x: NMOS row, four generator cells Act.b apart
    set x $T(activ_x_margin)
    lassign [dev nmos MNA $wn $L 4 $x $nyr] - - xa
    lassign [cols $x $L 4] cCN cVS1 cX1 cMW cD
    set x [expr {$xa + $sp}]
    set x5 $x
    lassign [dev nmos MN5 $wn $L 1 $x $nyr] - - xa
    lassign [cols $x $L 1] cM cS
    set x [expr {$xa + $sp}]
    set xc $x
    lassign [cols $x $L 2] cM2 cVS2 cQ
    #--- PMOS row: MP0 from the left margin, MP1 after it, MP4/MP5 aligned
    #    with the slave NMOS (columns M, S over M, S)
    set x $T(activ_x_margin)
    lassign [dev pmos MP0 $wp $L 1 $x [expr {$py - $wp}]] - - xa
    set x [expr {$xa + $sp}]
    lassign [dev pmos MP1 $wk $L 1 $x [expr {$pyl - $wk}]] - - xa
    lassign [cols $x $L 1] cVD1 cMWp
    set p [expr {$c + 2 * $s + $L}]
    set x45 [expr {$x5 - $p}]
    if {$x45 < $xa + $sp - 1e-6} { error "celab_glitch_1: MP4/MP5 overlap MP1" }
    dev pmos MP45 $wp $L 2 $x45 [expr {$pyr - $wp}]
    lassign [cols $x45 $L 2] cVD2 - -
    #--- the master/output NMOS (nf 2, 0.74); MP7 over the output half, clear
    #    of the master inverter gate that rises through the PMOS row (Gat.d)
    lassign [dev nmos MNC $wn1 $L 2 $xc $ny] - - xa
    set gmw [expr {$cM2 + $c + $s}]
    set x7 [expr {max($cVS2 - $e, $gmw + $L + $gd)}]
    lassign [dev pmos MP7 $wp1 $L 1 $x7 [expr {$py - $wp1}]] - - xa7
    lassign [cols $x7 $L 1] cVD3 cQp
    #--- the slave keeper (L 1.0, 0.30), NMOS and PMOS aligned
    set x6 [expr {max($xa, $xa7) + $sp}]
    lassign [dev nmos MN6 $wk $LK 1 $x6 $ny] - - xn6
    lassign [dev pmos MP6 $wk $LK 1 $x6 [expr {$pyl - $wk}]] - - xp6
    lassign [cols $x6 $LK 1] cVS3 cS2
    #--- the top S pad over the keeper PMOS S column (the keeper PMOS is
    #    lowered so that its gate end cap keeps Gat.b below the pad)
    set gq [expr {$cVS3 + $c + $s}]
    set spx $cS2
    set xend [expr {max($xn6, $xp6, $spx + $c + $pe) + $T(activ_x_margin)}]
    puts "celab_glitch_1: devices end [format %.3f $xend] um of $w um"
    if {$xend > $w + 1e-6} { error "celab_glitch_1: needs [format %.3f $xend] um > $w um" }
    #--- gate x (left edges)
    set gclk0 [expr {$cCN + $c + $s}]
    set gm    [expr {$cVS1 + $c + $s}]
    set gclk2 [expr {$cX1 + $c + $s}]
    set gcn   [expr {$cMW + $c + $s}]
    set gtg   [expr {$cM + $c + $s}]
    set gs7   [expr {$cVS2 + $c + $s}]
    set gm1p  [expr {$cVD1 + $c + $s}]
    set gmwp  [expr {$cVD2 + $c + $s}]
    set gs7p  [expr {$cVD3 + $c + $s}]
    #--- y of the rows' edges and their contact Metal1
    set nyr2 [expr {$nyr + $wn}]
    set ny1c [expr {$ny + $wn1}]               ;# 0.74 NMOS top
    set ny6  [expr {$ny + $wk}]                ;# keeper NMOS top
    set p0b  [expr {$py - $wp}]                ;# MP0 bottom
    set p1b  [expr {$pyl - $wk}]               ;# MP1 bottom
    set p45b [expr {$pyr - $wp}]               ;# MP4/5 bottom
    set p7b  [expr {$py - $wp1}]               ;# MP7 bottom
    set p6b  [expr {$pyl - $wk}]               ;# MP6 bottom
    set nmt  [expr {$nyr2 - $e}]               ;# raised NMOS contact Metal1 top
    set nmb  [expr {$nyr + $e}]                ;#   and bottom
    # Metal1 and GatPoly joined to the raised NMOS reach into their contact
    # Metal1 to its centre line and into their gate end caps to the Activ edge
    # (they stay joined, without a notch, to a device drawn narrower)
    set ncm  [expr {$nyr + $wn / 2.0}]
    #--- band levels: the CN line, the M line over it
    set ycn [expr {$nyr2 + $ec + $gs}]         ;# CN GatPoly bottom (Gat.b over the CLK gate end caps)
    set ycc [expr {$ycn + $pe}]                ;# CN pad cut bottom
    set ym  [expr {$ycn + $pp + $gs}]          ;# M GatPoly bottom (Gat.b over the CN pad)
    set ymc [expr {$ym + $pe}]                 ;# M pad and CLK pad cut bottom
    if {$ycc < $nyr2 + $T(cont_poly_act) - 1e-6} { error "celab_glitch_1: CN pad too close to the NMOS" }
    if {$ymc + $c > $p45b - $T(cont_poly_act) + 1e-6} { error "celab_glitch_1: M pad too close to the PMOS" }
    #--- CLK: runner under the NMOS row from the inverter gate to the slave
    #    pass gate; the inverter gate straight up to its PMOS
    rect poly $gclk0 $r1 [expr {$gtg + $L}] $r2
    foreach g [list $gclk0 $gclk2 $gtg] { rect poly $g $r1 [expr {$g + $L}] $nyr }
    rect poly $gclk0 $nyr2 [expr {$gclk0 + $L}] [expr {$p0b - $ec}]
    #--- supply columns
    foreach xv [list $cVS1 $cVS2 $cVS3] yt [list $ncm [expr {$ny + $e}] [expr {$ny + $e}]] {
        rect m1 $xv $T(vss_y) [expr {$xv + $c}] $yt
    }
    foreach xv [list [lindex [cols $T(activ_x_margin) $L 1] 1] $cVD1 $cVD2 $cVD3 $cVS3] \
            yb [list [expr {$py - $e}] [expr {$pyl - $e}] [expr {$pyr - $e}] [expr {$py - $e}] [expr {$pyl - $e}]] {
        rect m1 $xv $yb [expr {$xv + $c}] $T(vdd_y)
    }
    #--- X1: the generator contacts the stack node; its one-cut Metal1 is
    #    extended over the Activ to the minimum area (M1.d)
    set nh [expr {$T(m1_area) / ($c + 2 * $me)}]
    rect m1 [expr {$cX1 - $me}] [um [expr {$nmt - $nh - $T(grid) / 2.0}]] [expr {$cX1 + $c + $me}] $nmt
    #--- CN: strap, Metal1 track to a pad left of the MW strap, GatPoly line
    #    under MW and M to the pass gate (up from the NMOS) and the slave
    #    PMOS gate (down from the PMOS)
    rect m1 $cCN $ncm [expr {$cCN + $c}] [expr {$py - $e}]
    set cnx [expr {$cMW - $ms - $c}]
    rect m1 $cCN [expr {$ycc - $me}] [expr {$cnx + $c}] [expr {$ycc + $c + $me}]
    pcon $cnx $ycc v
    rect poly [expr {$cnx - $pe}] $ycn [expr {$gtg + $L}] [expr {$ycn + $L}]
    rect poly $gcn $nyr2 [expr {$gcn + $L}] [expr {$ycn + $L}]
    rect poly $gtg $ycn [expr {$gtg + $L}] [expr {$p45b - $ec}]
    if {$cnx - $pe < $gm + $L + $gs - 1e-6} { error "celab_glitch_1: CN pad too close to the MN1 gate" }
    #--- M: the keeper gates joined by a GatPoly line over the CN pad, on under
    #    the MW strap to a pad; Metal1 on to the M strap
    set mx [expr {$cMW + $c + $ms}]
    rect poly $gm $nyr2 [expr {$gm + $L}] [expr {$ym + $L}]
    rect poly $gm $ym [expr {$mx + $c + $pe}] [expr {$ym + $L}]
    rect poly $gm1p $ym [expr {$gm1p + $L}] [expr {$p1b - $ec}]
    pcon $mx $ymc v
    rect m1 $mx [expr {$ymc - $me}] [expr {$cM + $c}] [expr {$ymc + $c + $me}]
    rect m1 $cM $ncm [expr {$cM + $c}] [expr {$pyr - $e}]
    if {$mx + $c + $pe > $gmwp - $gs + 1e-6} { error "celab_glitch_1: M pad too close to the MP4 gate" }
    # the two NMOS M columns joined under the NMOS row
    rect m1 [expr {$cM - $me}] $bt1 [expr {$cM + $c + $me}] $ncm
    rect m1 [expr {$cM - $me}] $bt1 [expr {$cM2 + $c + $me}] $bt2
    rect m1 [expr {$cM2 - $me}] $bt1 [expr {$cM2 + $c + $me}] [expr {$ny + $e}]
    #--- MW: strap from the NMOS column to the MP1 column and up to a pad
    #    over the PMOS row; a runner from there to the MP4 gate and to the MN4
    #    gate, which rises through the band and the PMOS row
    rect m1 $cMW $ncm [expr {$cMW + $c}] [expr {$tcy + $c}]
    pcon $cMW $tcy h
    rect poly [expr {$cMW - $pe}] $t1 [expr {$gmw + $L}] $t2
    rect poly $gmwp [expr {$pyr + $ec}] [expr {$gmwp + $L}] $t2
    rect poly $gmw [expr {$ny1c + $ec}] [expr {$gmw + $L}] $t2
    #--- S: the slave strap, Metal1 to a pad on the output inverter gate
    #    (NMOS and PMOS gates joined through the band); the keeper's S columns
    #    strapped and joined to the output inverter gate by a runner over the
    #    PMOS row
    rect m1 $cS $ncm [expr {$cS + $c}] [expr {$pyr - $e}]
    set sx [expr {min($gs7 + $L, $cQ - $ms) - $c}]
    rect m1 $cS [expr {$ycc - $me}] $sx [expr {$ycc + $c + $me}]
    pcon $sx $ycc v
    rect poly $gs7 [expr {$ny1c + $ec}] [expr {$gs7p + $L}] [expr {$p7b - $ec}]
    if {$sx - $pe < $gmw + $L + $gs - 1e-6} { error "celab_glitch_1: S pad too close to the MN4 gate" }
    rect m1 $cS2 [expr {$ny + $e}] [expr {$cS2 + $c}] [expr {$tcy + $c}]
    pcon $spx $tcy h
    rect poly $gs7p [expr {$py + $ec}] [expr {$gs7p + $L}] $t2
    rect poly $gs7p $t1 [expr {$spx + $c + $pe}] $t2
    #--- Q: strap (Via1 wide, the pin) and Metal1 to a pad on the keeper gate
    #    (NMOS and PMOS gates joined through the band)
    set qw $T(pin_via_w)
    set qx1 [expr {min($cQ, $cQp)}];  set qx2 [expr {max($cQ, $cQp) + $qw}]
    rect m1 $qx1 [expr {$ny + $e}] $qx2 [expr {$py - $e}]
    set qx [expr {$gq + $pe}]
    rect m1 $cQ [expr {$ycc - $me}] [expr {$qx + $c}] [expr {$ycc + $c + $me}]
    rect poly $gq [expr {$ny6 + $ec}] [expr {$gq + $LK}] [expr {$p6b - $ec}]
    pcon $qx $ycc v
    #--- pins (last: no later paint over the labelled Metal1)
    #    CLK: pad on the inverter gate, right of it, one M1.b from the CN strap
    set kx1 [expr {$cCN + $c + $ms}]
    set kx2 [expr {$kx1 + $qw}]
    set kcx [um [expr {($kx1 + $kx2 - $c) / 2.0}]]
    rect poly $gclk0 [expr {$ymc - $pe}] [expr {$kcx + $c + $pe}] [expr {$ymc + $c + $pe}]
    rect pc $kcx $ymc [expr {$kcx + $c}] [expr {$ymc + $c}]
    if {$kcx + $c + $pe > $gm - $gs + 1e-6} { error "celab_glitch_1: CLK pad too close to the MN1 gate" }
    set ky2 [expr {$p0b + $e - $ms}]
    pin CLK $kx1 [expr {$ymc - $me}] $kx2 [um $ky2] input
    #    D: the pass device's outer column, up into the band under the M pad
    pin D [expr {$cD - $me}] $nmb [expr {$cD + $c + $me}] [um [expr {$ymc - 2 * $me - $ms}]] input
    #    Q: its strap in the band
    pin Q $qx1 [expr {$ny1c - $e}] $qx2 [expr {$p7b + $e}] output
}

# ----------------------------------------------------------------------
# case made by tests/cases/make_cases.tcl from cells/celab_glitch_1/celab_glitch_1.tcl: pin D drawn without its label

rename ::celab::util::pin ::celab::case::pin_ref
proc ::celab::util::pin {name x1 y1 x2 y2 {dir input}} {
    if {$name eq "D"} {
        ::celab::util::rect m1 $x1 $y1 $x2 $y2
        return
    }
    ::celab::case::pin_ref $name $x1 $y1 $x2 $y2 $dir
}

