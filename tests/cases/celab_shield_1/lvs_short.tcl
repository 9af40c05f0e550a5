# celab_shield_1 -- shield compare: Y = A XNOR B.
# A is the driven shield wire, B the wire returned from the far end of the
# shield; Y stays 1 while both agree and falls to 0 when the shield is cut or
# forced.  Ten transistors, all from the kit's device generators: a NAND2
# (A, B -> N1) and an OAI21 Y = !((A | B) & N1), gate columns A B | N1 B A:
#   NAND  P  VDD -A- N1 -B- VDD          N  VSS -A- N2 -B- N1
#   OAI   P  VDD -N1- Y -B- P4 -A- VDD   N  Y -N1- N3 -B- VSS -A- N3
# Poly and Metal1 only (issue 11): the two A gates are joined by a GatPoly
# runner under the NMOS row, the two B gates by one over the PMOS row (as
# celab_shield_2); Metal1 carries N1, N3, Y and the pins. For the runners the
# NMOS are T(shield1_nmos_w) and the OAI's N1-gate PMOS T(shield1_pmos_w) wide.

namespace eval ::celab::celab_shield_1 {
    variable sites 8            ;# width in sites (kit sg13g2_xnor2_1: 8)
    variable pins  {A B Y}      ;# signal pins in port order
}

#-----------------------------------------------------------------------
# span: Metal1 of a generator contact column (the contact span, the Activ
#       height less 2e times diffcov/100, centred), widened to the grid
#   y1 y2  device Activ bottom and top in um;  cov  diffcov in %
# result: list {bottom top} in um
#-----------------------------------------------------------------------
proc ::celab::celab_shield_1::span {y1 y2 cov} {
    upvar #0 ::celab::T T
    set h [expr {($y2 - $y1 - 2 * $T(cont_activ_enc)) * $cov / 200.0}]
    set m [expr {($y1 + $y2) / 2.0}]
    set g $T(grid)
    return [list [expr {floor(($m - $h) / $g + 1e-6) * $g}] [expr {ceil(($m + $h) / $g - 1e-6) * $g}]]
}

#-----------------------------------------------------------------------
# draw: the XNOR2 cell.
# result: none (the cell is left open in Magic for celab::util::finish)
#-----------------------------------------------------------------------
proc ::celab::celab_shield_1::draw {} {
    variable sites
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    set w [::celab::util::begin celab_shield_1 $sites 1]
    set e  $T(cont_activ_enc)
    set c  $T(cont)
    set s  $T(cont_gate_sp)
    set l  $T(gate_l)
    set me $T(m1_end_enc)
    set ms $T(m1_space)
    set mw $T(m1_w)
    set pe $T(cont_poly_enc)
    set ps $T(poly_space)
    set g2 [expr {2 * $T(grid)}]
    set wn $T(shield1_nmos_w)
    set ny1 $T(shield1_ndiff_y1);  set ny2 [expr {$ny1 + $wn}]
    set wa $T(pmos_w)                                   ;# NAND PMOS (no runner over it)
    set pa2 $T(pdiff_y2);  set pa1 [expr {$pa2 - $wa}]
    set wo $T(shield1_pmos_w)                           ;# OAI PMOS (the B runner passes over N1's)
    set po1 $pa1;  set po2 [expr {$po1 + $wo}]
    set pitch [expr {$c + 2 * $s + $l}]
    set wcol [expr {$c + 2 * $me}]                      ;# contact column Metal1 width

    #--- x: NAND Activ (2 gates), a gap, OAI Activ (3 gates), centred. The
    #    gap holds the N1 gate contact (a GatPoly space right of gate B) and
    #    one M1.b to the OAI's Y column
    set ln [expr {2 * $e + 3 * $c + 2 * (2 * $s + $l)}]
    # the OAI is two generator devices per row, the N1 gate's (nf 1) and the
    # B-A pair's (nf 2), sharing the N3 / Y column; the pair sits this much
    # right of a shared column so that its taller PMOS Activ keeps Gat.d from
    # the N1 gate's end cap (the generator puts the gate s from its contact,
    # the Activ e past it)
    set step [expr {$T(poly_activ_sp) - ($s - $e)}]
    set lo [expr {2 * $e + 4 * $c + 3 * (2 * $s + $l) + $step}]
    # N1 contact: pad a GatPoly space right of gate B, Metal1 from the NAND
    # N1 column to the cut's right end cap; the Y column one M1.b further
    set n1cx [expr {$ln - $e - $c - $s + $ps + $pe}]    ;# from the NAND Activ left edge
    set n1mr [expr {$n1cx + $c + $me}]
    set gap [expr {max($T(activ_space), $n1mr + $ms + $me - $e - $ln)}]
    set ax1 [um [expr {($w - $ln - $gap - $lo) / 2.0}]]
    if {$ax1 < $T(activ_x_margin)} { error "celab_shield_1: does not fit in $sites sites" }
    set bx1 [um [expr {$ax1 + $ln + $gap}]]
    set a {}; set b {}
    for {set i 0} {$i < 3} {incr i} { lappend a [um [expr {$ax1 + $e + $i * $pitch}]] }
    for {set i 0} {$i < 4} {incr i} { lappend b [um [expr {$bx1 + $e + $i * $pitch}]] }
    lassign $a a0 a1 a2
    lassign $b b0 b1
    set b1s [um [expr {$b1 + $step}]]                   ;# the pair's first column
    set b2 [um [expr {$b1s + $pitch}]];  set b3 [um [expr {$b2 + $pitch}]]
    set gA [expr {$a0 + $c + $s}];  set gB [expr {$a1 + $c + $s}]
    set h0 [expr {$b0 + $c + $s}];  set h1 [expr {$b1s + $c + $s}];  set h2 [expr {$b2 + $c + $s}]
    set n1cx [um [expr {$ax1 + $n1cx}]]
    set n1mr [expr {$n1cx + $c + $me}]

    #--- devices
    set dev [list l $l conn_gates 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0]
    magic::gencell sg13g2::sg13_lv_nmos MNA w $wn nf 2 {*}$dev
    place MNA $ax1 $ny1
    magic::gencell sg13g2::sg13_lv_pmos MPA w $wa nf 2 {*}$dev
    place MPA $ax1 $pa1
    magic::gencell sg13g2::sg13_lv_nmos MNN w $wn nf 1 diffcov $T(shield1_ncov) {*}$dev
    place MNN $bx1 $ny1
    magic::gencell sg13g2::sg13_lv_nmos MNO w $wn nf 2 diffcov $T(shield1_ncov) {*}$dev
    place MNO [expr {$b1s - $e}] $ny1
    # PMOS: the N1 gate's narrower (the B runner passes over it), the B-A
    # series pair at the NAND's width. Their contacts on the shared Y column
    # merge into one: the pair's (centred on its taller Activ) reaches down
    # to the N1 device's bottom, so that both cover one common 0.16 um band
    lassign [span $po1 $po2 $T(shield1_pcov)] pmb pmt
    set qcov [expr {int(ceil(100.0 * ($pa1 + $pa2 - 2 * $pmb) / ($wa - 2 * $e)))}]
    magic::gencell sg13g2::sg13_lv_pmos MPN w $wo nf 1 diffcov $T(shield1_pcov) {*}$dev
    place MPN $bx1 $po1
    magic::gencell sg13g2::sg13_lv_pmos MPO w $wa nf 2 diffcov $qcov {*}$dev
    place MPO [expr {$b1s - $e}] $pa1
    foreach g [list $gA $gB] { rect poly $g $ny2 [expr {$g + $l}] $pa1 }
    foreach g [list $h0 $h1 $h2] { rect poly $g $ny2 [expr {$g + $l}] $pa1 }

    #--- GatPoly runners: A under the NMOS, B over the PMOS
    set ab1 [expr {$T(ptap_y2) + $T(poly_activ_sp)}];  set ab2 [expr {$ab1 + $l}]
    set bb2 [expr {$T(ntap_y1) - $T(poly_activ_sp)}];  set bb1 [expr {$bb2 - $l}]
    if {$ab2 + $ps + $T(poly_endcap) > $ny1 + $T(grid) / 2.0 || $po2 + $T(poly_endcap) + $ps > $bb1 + $T(grid) / 2.0 \
            || $pa2 + $T(poly_activ_sp) > $bb1 + $T(grid) / 2.0 || $ny2 > $T(nwell_y1) - $T(nw_nact_sp) + $T(grid) / 2.0} {
        error "celab_shield_1: no room for the input runners"
    }
    foreach g [list $gA $h2] { rect poly $g $ab1 [expr {$g + $l}] $ny1 }
    rect poly $gA $ab1 [expr {$h2 + $l}] $ab2
    rect poly $gB $pa2 [expr {$gB + $l}] $bb2
    rect poly $h1 $pa2 [expr {$h1 + $l}] $bb2
    rect poly $gB $bb1 [expr {$h1 + $l}] $bb2

    #--- contact column Metal1 (as the generator draws it)
    set nfb [expr {$ny1 + $e}];  set nft [expr {$ny2 - $e}]     ;# NAND NMOS, full
    set pfb [expr {$pa1 + $e}];  set pft [expr {$pa2 - $e}]     ;# NAND PMOS, full
    lassign [span $ny1 $ny2 $T(shield1_ncov)] nmb nmt           ;# OAI NMOS, one cut
    lassign [span $pa1 $pa2 $qcov] qmb qmt                      ;# OAI B-A PMOS, one cut
    if {$qmb > $pmb + $T(grid) / 2.0 || $qmt - $qmb >= 2 * $c + $T(cont_space)} { error "celab_shield_1: OAI PMOS contacts do not merge" }
    set col {{x y1 y2} {
        upvar 1 c c me me
        ::celab::util::rect m1 [expr {$x - $me}] $y1 [expr {$x + $c + $me}] $y2
    }}

    #--- y of the band: N3 strap over the OAI VSS cut, the contact row, the
    #    Y jog under the OAI PMOS cuts
    set u1 [expr {$nmt + $ms}];  set u2 [expr {$u1 + $mw}]
    set cy [expr {max($ny2 + $T(cont_poly_act), $u2 + $ms, $nft + $ms)}]   ;# GatPoly contact bottom
    set yj2 [expr {$pmb - $ms}];  set yj1 [expr {$yj2 - $mw}]
    if {$cy + $c > $pa1 - $T(cont_poly_act) + $T(grid) / 2.0 || $cy + $c + $ms > $yj1 + $T(grid) / 2.0 } {
        error "celab_shield_1: band levels do not fit"
    }

    #--- supplies
    apply $col $a0 $T(vss_y) $nft
    apply $col $b2 $T(vss_y) $nmt
    foreach x [list $a0 $a2] { apply $col $x $pfb $T(vdd_y) }
    apply $col $b0 $pmb $T(vdd_y)
    apply $col $b3 $qmb $T(vdd_y)
    # P4 (OAI PMOS column 2, series node): its one-cut Metal1 is below M1.d,
    # so it is drawn up to a space below the VDD rail
    apply $col $b2 $qmb [expr {$T(vdd_y) - $T(rail_w) / 2.0 - $ms}]

    #--- N3: OAI NMOS columns 1 and 3, a strap over the VSS cut
    foreach x [list $b1 $b1s $b3] { apply $col $x $nmb $u2 }
    rect m1 [expr {$b1 - $me}] $u1 [expr {$b3 + $c + $me}] $u2

    #--- N1: NAND PMOS column 1 down to the contact row, across gate B to the
    #    NAND NMOS column 2 and on to the N1 gate contact in the gap; GatPoly
    #    from there to the N1 gate of the OAI (under the Y column's Metal1)
    apply $col $a1 $cy $pft
    apply $col $a2 $nfb [expr {$cy + $c}]
    rect m1 [expr {$a1 - $me}] $cy $n1mr [expr {$cy + $c}]
    rect poly [expr {$n1cx - $pe}] [expr {$cy - $pe}] [expr {$h0 + $l}] [expr {$cy + $c + $pe}]
    rect pc $n1cx $cy [expr {$n1cx + $c}] [expr {$cy + $c}]
    if {$n1cx - $pe < $gB + $l + $ps - $T(grid) / 2.0 || $n1mr + $ms > $b0 - $me + $T(grid) / 2.0} {
        error "celab_shield_1: no room for the N1 gate contact"
    }

    #--- Y: OAI NMOS column 0 up to a jog over gate N1 into PMOS column 1
    apply $col $b0 $nmb $yj2
    rect m1 [expr {$b0 - $me}] $yj1 [expr {$b1s + $c + $me}] $yj2
    apply $col $b1 $yj1 $pmt
    apply $col $b1s $yj1 $qmt

    #--- A: pad on the NAND A gate, left of the N1 column (pin)
    set acr [expr {$a1 - $me - $ms}]
    set acx [expr {$acr - $c}]
    rect poly [expr {$acx - $pe}] [expr {$cy - $pe}] [expr {$gA + $l}] [expr {$cy + $c + $pe}]
    rect pc $acx $cy $acr [expr {$cy + $c}]
    set pb1 [expr {$nft + $ms}]
    set pb2 [um [expr {$pb1 + $g2 * floor(($pfb - $ms - $pb1) / $g2 + 1e-6)}]]
    pin A [expr {$acx - $T(m1_wire)}] $pb1 $acr $pb2 input

    #--- B: pad on the OAI B gate, over the N3 strap and a space under the
    #    Y jog (pin)
    set bcx [um [expr {$h1 + ($l - $c) / 2.0}]]
    rect poly [expr {$bcx - $pe}] [expr {$cy - $pe}] [expr {$bcx + $c + $pe}] [expr {$cy + $c + $pe}]
    rect pc $bcx $cy [expr {$bcx + $c}] [expr {$cy + $c}]
    set bl [expr {$bcx - $me}]
    set br [um [expr {$bl + $g2 * floor(($b3 + $c + $me - $bl) / $g2 + 1e-6)}]]
    set bt [um [expr {$cy + $g2 * floor(($yj1 - $ms - $cy) / $g2 + 1e-6)}]]
    if {$bl < $b0 + $c + $me + $ms || $bt < $cy + $c} { error "celab_shield_1: no room for the B pin" }
    pin B $bl $cy $br $bt input

    #--- Y pin on the column-0 wire through the band
    set yb [expr {$u1}]
    set yt [um [expr {$yb + $g2 * floor(($yj1 - $yb) / $g2 + 1e-6)}]]
    pin Y [expr {$b0 - $me}] $yb [expr {$b0 + $c + $me}] $yt output
}

# ----------------------------------------------------------------------
# case made by tests/cases/make_cases.tcl from cells/celab_shield_1/celab_shield_1.tcl: a Metal1 strap from the VSS rail to the VDD rail in an extra site

namespace eval ::celab::case { variable xs 0 }
rename ::celab::util::begin ::celab::case::begin_ref
proc ::celab::util::begin {name n {ties 1}} {
    set w [::celab::case::begin_ref $name [expr {$n + 1}] $ties]
    # the reference's own width, computed as begin computes it (not w - site_w,
    # whose rounding can move a centred drawing by a grid step)
    set ::celab::case::xs [::celab::util::sites $n]
    return $::celab::case::xs
}

rename ::celab::celab_shield_1::draw ::celab::celab_shield_1::draw_ref
proc ::celab::celab_shield_1::draw {} {
    ::celab::celab_shield_1::draw_ref
    upvar #0 ::celab::T T
    set x1 [expr {$::celab::case::xs + $T(tie_cont_x0)}]
    set x2 [expr {$x1 + $T(m1_wire)}]

    set x2 [expr {$x1 + $T(m1_w)}]
    ::celab::util::rect m1 $x1 $T(vss_y) $x2 $T(vdd_y)
}

