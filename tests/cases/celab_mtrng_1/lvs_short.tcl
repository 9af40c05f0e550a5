# celab_mtrng_1 -- lab: metastable-latch entropy source (one TRNG bit cell).
# Two cross-coupled inverters (nodes A and B) and an equalising transmission
# gate between A and B. While CLK is high the gate (NMOS on CLK, PMOS on
# CLK_N from a local inverter) shorts A to B and holds the latch at its
# trip point (about VDD/2); when CLK falls the latch resolves to 0 or 1 on
# noise and mismatch. Q = !A through an inverter; an identical dummy
# inverter loads B (its output QD goes nowhere) so A and B see equal load.
#
# Layout: one NMOS and one PMOS row, mirror-symmetric about the equaliser:
#   NMOS  VSS clk CKN | QD b VSS a B  clk  A b VSS a Q
#   PMOS  VDD clk CKN | QD b VDD a B clkn  A b VDD a Q
# (lower case = gate, upper case = contact column). Output nodes (CKN, QD,
# B, A, Q) join NMOS and PMOS with a Metal1 strap (A's strap is on Metal2
# through the band). Gates are reached through Metal1 pads and Via1 from
# Metal2. The cross-coupling wires cross over the equaliser on the same
# middle track (A on Metal2 over B on Metal1), equally far from the CLK and
# CLK_N poly end caps; A -> Q buffer and B -> dummy run on one side track.
# CLK runs on a Metal2 track below the NMOS row, CLK_N on one above the PMOS
# row; both are extended over the whole core so that their coupling to the
# two halves is alike (residue measured in README.md).

namespace eval ::celab::celab_mtrng_1 {
    variable sites $::celab::T(mtrng_sites)  ;# width in sites
    variable pins  {CLK Q}                    ;# signal pins
}

#-----------------------------------------------------------------------
# pair: one gencell NMOS/PMOS pair with separate gates, placed
#   name   instance name stem (MN<name>, MP<name>)
#   nf     fingers;  wn wp  widths in um
#   x      Activ left edge in um;  ny1  NMOS Activ bottom;  py2  PMOS Activ top
# result: list of the contact column left edges (nf + 1 of them), in um
#-----------------------------------------------------------------------
proc ::celab::celab_mtrng_1::pair {name nf wn wp x ny1 py2} {
    upvar #0 ::celab::T T
    set dev [list l $T(gate_l) nf $nf conn_gates 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0]
    magic::gencell sg13g2::sg13_lv_nmos MN$name w $wn {*}$dev
    ::celab::util::place MN$name $x $ny1
    magic::gencell sg13g2::sg13_lv_pmos MP$name w $wp {*}$dev
    ::celab::util::place MP$name $x [expr {$py2 - $wp}]
    set pitch [expr {$T(cont) + 2 * $T(cont_gate_sp) + $T(gate_l)}]
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend cols [::celab::util::um [expr {$x + $T(cont_activ_enc) + $i * $pitch}]]
    }
    return $cols
}

#-----------------------------------------------------------------------
# draw: the TRNG bit cell (see the file header for the floor plan)
# result: none (the cell is left open in Magic for celab::util::finish)
#-----------------------------------------------------------------------
proc ::celab::celab_mtrng_1::draw {} {
    variable sites
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    set w [::celab::util::begin celab_mtrng_1 $sites 1]
    set e  $T(cont_activ_enc)
    set c  $T(cont)
    set s  $T(cont_gate_sp)
    set L  $T(gate_l)
    set me $T(m1_end_enc)
    set ms $T(m1_space)
    set pe $T(cont_poly_enc)
    set gd $T(poly_activ_sp)
    set gs $T(poly_space)
    set ec $T(poly_endcap)
    set pitch [expr {$c + 2 * $s + $L}]
    #--- y: the two GatPoly runners, the rows between them
    set r1 $T(mtrng_clk_y1);  set r2 [expr {$r1 + $L}]
    set t2 $T(mtrng_ckn_y2);  set t1 [expr {$t2 - $L}]
    set ny1 [expr {$r2 + $gs + $ec}]          ;# latch/CLK-inverter NMOS: end caps Gat.b above the runner
    set py2 [expr {$t1 - $gs - $ec}]          ;# latch/CLK-inverter PMOS
    set ty1 [expr {max($r2 + $gd, $T(psd_tie_y2) + $T(psd_gate_sp))}]   ;# equaliser NMOS: its gate joins the runner
    set ty2 [expr {min($t1 - $gd, $T(psd_p_y2) - $T(psd_gate_sp))}]     ;# equaliser PMOS
    set tw  $T(mtrng_tg_w)
    #--- x: four Activ strips, Act.b apart, centred
    set lk [expr {2 * $e + 2 * $c + 2 * $s + $L}]      ;# nf=1
    set l2 [expr {2 * $e + 3 * $c + 4 * $s + 2 * $L}]  ;# nf=2
    set sp $T(activ_space)
    set tot [expr {2 * $lk + 2 * $l2 + 3 * $sp}]
    if {$tot + 2 * $T(activ_x_margin) > $w + 1e-6} { error "celab_mtrng_1: needs [format %.3f [expr {$tot + 2 * $T(activ_x_margin)}]] um > $w um" }
    set x [um [expr {($w - $tot) / 2.0}]]
    # the equaliser; its NMOS is given polycov T(mtrng_tg_polycov) (no gate
    # contact is drawn, so it changes nothing drawn): with the default, Magic's
    # 30-bit name hash of the parameter values gave it the same cell name as
    # the latch NMOS (w 0.30 nf 2) and one cell replaced the other
    set xt [expr {$x + $lk + $l2 + 2 * $sp}]
    set dev [list l $L nf 1 conn_gates 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0]
    magic::gencell sg13g2::sg13_lv_nmos MNT w $tw polycov $T(mtrng_tg_polycov) {*}$dev
    place MNT $xt $ty1
    magic::gencell sg13g2::sg13_lv_pmos MPT w $tw {*}$dev
    place MPT $xt [expr {$ty2 - $tw}]
    lassign [pair K 1 $T(mtrng_clk_wn) $T(mtrng_clk_wp) $x $ny1 $py2] xV0 xK
    set x [expr {$x + $lk + $sp}]
    lassign [pair L 2 $T(mtrng_latch_wn) $T(mtrng_latch_wp) $x $ny1 $py2] xQD xV1 xA
    set x [expr {$x + $l2 + $sp}]
    set xA2 [um [expr {$x + $e}]]
    set xB2 [um [expr {$xA2 + $pitch}]]
    set x [expr {$x + $lk + $sp}]
    lassign [pair R 2 $T(mtrng_latch_wn) $T(mtrng_latch_wp) $x $ny1 $py2] xB xV2 xQ
    set gK  [expr {$xV0 + $c + $s}]
    set gb2 [expr {$xQD + $c + $s}];  set gb [expr {$xV1 + $c + $s}]
    set gT  [expr {$xA2 + $c + $s}]
    set ga  [expr {$xB + $c + $s}];   set ga2 [expr {$xV2 + $c + $s}]
    #--- contact spans (the generator's: Activ inset e; one cut when narrow)
    set kn [list [expr {$ny1 + $e}] [expr {$ny1 + $T(mtrng_clk_wn) - $e}]]
    set kp [list [expr {$py2 - $T(mtrng_clk_wp) + $e}] [expr {$py2 - $e}]]
    set ln [list [expr {$ny1 + $e}] [expr {$ny1 + $T(mtrng_latch_wn) - $e}]]
    set lp [list [expr {$py2 - $T(mtrng_latch_wp) + $e}] [expr {$py2 - $e}]]
    set tn [list [expr {$ty1 + $e}] [expr {$ty1 + $tw - $e}]]
    set tp [list [expr {$ty2 - $tw + $e}] [expr {$ty2 - $e}]]
    #--- gates: latch and CLK inverter gates through the band; equaliser
    #    gates out to the runners; the runners under/over the whole core
    foreach g [list $gK $gb2 $gb $ga $ga2] n2 [list [lindex $kn 1] [lindex $ln 1] [lindex $ln 1] [lindex $ln 1] [lindex $ln 1]] \
            p1 [list [lindex $kp 0] [lindex $lp 0] [lindex $lp 0] [lindex $lp 0] [lindex $lp 0]] {
        rect poly $g [expr {$n2 + $e}] [expr {$g + $L}] [expr {$p1 - $e}]
    }
    rect poly $gK $r1 [expr {$gK + $L}] $ny1
    rect poly $gT $r1 [expr {$gT + $L}] $ty1
    rect poly $gT $ty2 [expr {$gT + $L}] $t2
    set xend [expr {$xQ + $c + $e}]
    rect poly $gK $r1 $xend $r2
    #--- rail columns
    foreach xv [list $xV0 $xV1 $xV2] n1 [list [lindex $kn 0] [lindex $ln 0] [lindex $ln 0]] \
            p2 [list [lindex $kp 1] [lindex $lp 1] [lindex $lp 1]] {
        rect m1 $xv $T(vss_y) [expr {$xv + $c}] $n1
        rect m1 $xv $p2 [expr {$xv + $c}] $T(vdd_y)
    }
    #--- output straps (N contact to P contact), A/A' and B/B' joined at both rows
    rect m1 $xQD [lindex $ln 0] [expr {$xQD + $c}] [lindex $lp 1]
    foreach xo [list $xA $xB] { rect m1 $xo [lindex $ln 0] [expr {$xo + $c}] [lindex $lp 1] }
    foreach xo [list $xA2 $xB2] { rect m1 $xo [lindex $tn 0] [expr {$xo + $c}] [lindex $tp 1] }
    rect m1 $xA [lindex $ln 0] [expr {$xA2 + $c}] [lindex $ln 1]
    rect m1 $xA [lindex $lp 0] [expr {$xA2 + $c}] [lindex $lp 1]
    rect m1 $xB2 [lindex $ln 0] [expr {$xB + $c}] [lindex $ln 1]
    rect m1 $xB2 [lindex $lp 0] [expr {$xB + $c}] [lindex $lp 1]
    #--- cross-coupling: GatPoly lines from the gates to pads under the B'
    #    strap (B) and the A' strap (A), in the band between the equaliser's
    #    gate end caps; each line runs along one edge of its pad and clears
    #    the other pad by Gat.b
    set pp $T(pc_pad)
    set yb1 [expr {$ty1 + $tw + $ec + $gs}]           ;# pad under B', bottom
    set ya1 [expr {$yb1 + $L + $gs}]                   ;# pad under A', bottom
    set la1 [expr {$yb1 + $pp + $gs}]                  ;# line from A', bottom
    if {$ya1 + $pp > $ty2 - $tw - $ec - $gs + 1e-6} { error "celab_mtrng_1: band too low for the two cross pads" }
    rect poly [expr {$xB2 - $pe}] $yb1 [expr {$xB2 + $c + $pe}] [expr {$yb1 + $pp}]
    rect poly $gb2 $yb1 $xB2 [expr {$yb1 + $L}]
    rect pc $xB2 [expr {$yb1 + $pe}] [expr {$xB2 + $c}] [expr {$yb1 + $pe + $c}]
    rect poly [expr {$xA2 - $pe}] $ya1 [expr {$xA2 + $c + $pe}] [expr {$ya1 + $pp}]
    rect poly $xA2 $la1 [expr {$ga2 + $L}] [expr {$la1 + $L}]
    rect pc $xA2 [expr {$ya1 + $pe}] [expr {$xA2 + $c}] [expr {$ya1 + $pe + $c}]
    #--- CLK_N: CLK inverter output strap up to a pad over its PMOS, on the top runner
    set cy1 [expr {$py2 + $T(cont_poly_act)}]
    set cy1 [expr {max($cy1, $T(vdd_y) - $T(rail_w) / 2.0 - $ms - $c)}]
    set kx [expr {$xK + $c - $s + $gs - $pe + $pe}]
    set kx [um [expr {$gK + $L + $gs + $pe}]]
    rect poly [expr {$kx - $pe}] [expr {$cy1 - $pe}] [expr {$kx + $c + $pe}] $t2
    rect pc $kx $cy1 [expr {$kx + $c}] [expr {$cy1 + $c}]
    rect m1 $xK [lindex $kn 0] [expr {$xK + $c}] [expr {$cy1 + $c}]
    rect m1 $xK $cy1 [expr {$kx + $c + $me}] [expr {$cy1 + $c}]
    rect poly [expr {$kx - $pe}] $t1 $xend $t2
    #--- CLK pin: pad on the CLK inverter gate in the band, on its VSS side
    set pw $T(strap_w)
    set px2 [expr {$xK - $ms}]
    set px1 [expr {$px2 - $pw}]
    set ccx [um [expr {$px2 - $c - ($pw - $c) / 2.0}]]
    set bym [um [expr {([lindex $kn 1] + [lindex $kp 0]) / 2.0}]]
    set ccy [um [expr {$bym - $c / 2.0}]]
    rect poly [expr {min($ccx - $pe, $gK)}] [expr {$ccy - $pe}] [expr {max($ccx + $c + $pe, $gK + $L)}] [expr {$ccy + $c + $pe}]
    rect pc $ccx $ccy [expr {$ccx + $c}] [expr {$ccy + $c}]
    set ph [um [expr {$T(m1_area) / $pw + $T(grid)}]]
    pin CLK $px1 [expr {$bym - $ph / 2.0}] $px2 [expr {$bym + $ph / 2.0}] input
    #--- Q: strap (Via1 wide) with its pin in the band
    set hq [expr {($pw - $c) / 2.0}]
    rect m1 [expr {$xQ - $hq}] [lindex $ln 0] [expr {$xQ + $c + $hq}] [lindex $lp 1]
    pin Q [expr {$xQ - $hq}] [expr {$bym - $ph / 2.0}] [expr {$xQ + $c + $hq}] [expr {$bym + $ph / 2.0}] output
}

# ----------------------------------------------------------------------
# case made by tests/cases/make_cases.tcl from cells/celab_mtrng_1/celab_mtrng_1.tcl: a Metal1 strap from the VSS rail to the VDD rail in an extra site

namespace eval ::celab::case { variable xs 0 }
rename ::celab::util::begin ::celab::case::begin_ref
proc ::celab::util::begin {name n {ties 1}} {
    set w [::celab::case::begin_ref $name [expr {$n + 1}] $ties]
    # the reference's own width, computed as begin computes it (not w - site_w,
    # whose rounding can move a centred drawing by a grid step)
    set ::celab::case::xs [::celab::util::sites $n]
    return $::celab::case::xs
}

rename ::celab::celab_mtrng_1::draw ::celab::celab_mtrng_1::draw_ref
proc ::celab::celab_mtrng_1::draw {} {
    ::celab::celab_mtrng_1::draw_ref
    upvar #0 ::celab::T T
    set x1 [expr {$::celab::case::xs + $T(tie_cont_x0)}]
    set x2 [expr {$x1 + $T(m1_wire)}]

    set x2 [expr {$x1 + $T(m1_w)}]
    ::celab::util::rect m1 $x1 $T(vss_y) $x2 $T(vdd_y)
}

