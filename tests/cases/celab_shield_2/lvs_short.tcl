# celab_shield_2 -- shield compare, x2 drive: Y = A XNOR B.
# A is the driven shield wire, B the wire returned from the far end of the
# shield; Y stays 1 while both agree and falls to 0 when the shield is cut or
# forced. A NAND2 (A, B -> N1, x1) and an OAI21 Y = !((A | B) & N1) with every
# device doubled (x2), all from the kit's device generators:
#   NAND  P  VDD -A- N1 -B- VDD          N  VSS -A- N2 -B- N1
#   OAI   P  VDD -N1- Y -N1- VDD -A- P4a -B- Y -B- P4b -A- VDD
#         N  N3 -N1- Y -N1- N3 -A- VSS -B- N3 -B- VSS -A- N3
# The three A gates are joined by a GatPoly bar below the NMOS, the three B
# gates by one above the PMOS; Metal1 carries N1, N3, Y and the pins.

namespace eval ::celab::celab_shield_2 {
    variable sites $::celab::T(shield2_sites)  ;# width in sites
    variable pins  {A B Y}                      ;# signal pins in port order
}

#-----------------------------------------------------------------------
# span: Metal1 of a generator contact column (the contact span, the Activ
#       height less 2e times diffcov/100, centred), widened to the grid
#   y1 y2  device Activ bottom and top in um;  cov  diffcov in %
# result: list {bottom top} in um
#-----------------------------------------------------------------------
proc ::celab::celab_shield_2::span {y1 y2 cov} {
    upvar #0 ::celab::T T
    set h [expr {($y2 - $y1 - 2 * $T(cont_activ_enc)) * $cov / 200.0}]
    set m [expr {($y1 + $y2) / 2.0}]
    set g $T(grid)
    return [list [expr {floor(($m - $h) / $g + 1e-6) * $g}] [expr {ceil(($m + $h) / $g - 1e-6) * $g}]]
}

#-----------------------------------------------------------------------
# draw: the XNOR2 x2 cell.
# result: none (the cell is left open in Magic for celab::util::finish)
#-----------------------------------------------------------------------
proc ::celab::celab_shield_2::draw {} {
    variable sites
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    set w [::celab::util::begin celab_shield_2 $sites 1]
    set e  $T(cont_activ_enc)
    set c  $T(cont)
    set s  $T(cont_gate_sp)
    set l  $T(gate_l)
    set me $T(m1_end_enc)
    set ms $T(m1_space)
    set mw $T(m1_w)
    set pe $T(cont_poly_enc)
    set wn $T(shield2_nmos_w);  set wp $T(shield2_pmos_w)
    set ny1 $T(shield2_ndiff_y1);  set ny2 [expr {$ny1 + $wn}]
    set py2 $T(shield2_pdiff_y2);  set py1 [expr {$py2 - $wp}]
    set pitch [expr {$c + 2 * $s + $l}]
    # x: NAND Activ (2 gates), Act.b, OAI Activ (6 gates), centred
    set ln [expr {2 * $e + 3 * $c + 2 * (2 * $s + $l)}]
    set lo [expr {2 * $e + 7 * $c + 6 * (2 * $s + $l)}]
    set ax1 [um [expr {($w - $ln - $T(activ_space) - $lo) / 2.0}]]
    set bx1 [expr {$ax1 + $ln + $T(activ_space)}]
    set a {}; set b {}
    for {set i 0} {$i < 3} {incr i} { lappend a [expr {$ax1 + $e + $i * $pitch}] }
    for {set i 0} {$i < 7} {incr i} { lappend b [expr {$bx1 + $e + $i * $pitch}] }
    set gA [expr {[lindex $a 0] + $c + $s}];  set gB [expr {$gA + $pitch}]
    set h {}
    foreach x [lrange $b 0 5] { lappend h [expr {$x + $c + $s}] }
    # devices
    set dev [list l $l conn_gates 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0]
    magic::gencell sg13g2::sg13_lv_nmos MNA w $wn nf 2 {*}$dev
    place MNA $ax1 $ny1
    magic::gencell sg13g2::sg13_lv_pmos MPA w $wp nf 2 {*}$dev
    place MPA $ax1 $py1
    magic::gencell sg13g2::sg13_lv_nmos MNO w $wn nf 6 diffcov $T(shield2_ncov) {*}$dev
    place MNO $bx1 $ny1
    magic::gencell sg13g2::sg13_lv_pmos MPO w $wp nf 6 diffcov $T(shield2_pcov) {*}$dev
    place MPO $bx1 $py1
    set gates [concat [list $gA $gB] $h]
    foreach g $gates { rect poly $g $ny2 [expr {$g + $l}] $py1 }
    # A bar below the NMOS, B bar above the PMOS
    set ab1 [expr {$T(ptap_y2) + $T(poly_activ_sp)}];  set ab2 [expr {$ab1 + $l}]
    set bb2 [expr {$T(ntap_y1) - $T(poly_activ_sp)}];  set bb1 [expr {$bb2 - $l}]
    if {$ab2 + $T(poly_space) + $T(poly_endcap) > $ny1 || $py2 + $T(poly_endcap) + $T(poly_space) > $bb1} {
        error "celab_shield_2: no room for the input bars"
    }
    foreach g [list $gA [lindex $h 2] [lindex $h 5]] { rect poly $g $ab1 [expr {$g + $l}] $ny1 }
    rect poly $gA $ab1 [expr {[lindex $h 5] + $l}] $ab2
    foreach g [list $gB [lindex $h 3] [lindex $h 4]] { rect poly $g $py2 [expr {$g + $l}] $bb2 }
    rect poly $gB $bb1 [expr {[lindex $h 4] + $l}] $bb2
    # contact column Metal1 (generator): NAND full, OAI shortened
    set nfb [expr {$ny1 + $e}];  set nft [expr {$ny2 - $e}]
    set pfb [expr {$py1 + $e}];  set pft [expr {$py2 - $e}]
    lassign [span $ny1 $ny2 $T(shield2_ncov)] nmb nmt
    lassign [span $py1 $py2 $T(shield2_pcov)] pmb pmt
    set col {{x y1 y2} {
        upvar 1 c c me me
        ::celab::util::rect m1 [expr {$x - $me}] $y1 [expr {$x + $c + $me}] $y2
    }}
    # levels: N3 straps, Y strap, pin band, contact row
    set u1 [expr {$nmt + $ms}];  set u2 [expr {$u1 + $mw}]   ;# N3 strap over the VSS cuts
    set d2 [expr {$nmb - $ms}];  set d1 [expr {$d2 - $mw}]   ;# N3 strap under the Y cut
    set y2 [expr {$pmb - $ms}];  set y1 [expr {$y2 - $mw}]   ;# Y strap under the VDD cuts
    set pb1 [expr {$u2 + $ms}];  set pb2 [expr {$y1 - $ms}]  ;# pin band
    # pin heights an even number of grid steps (the label at the centre on the grid)
    set g2 [expr {2 * $T(grid)}]
    set pb2 [um [expr {$pb1 + $g2 * floor(($pb2 - $pb1) / $g2 + 1e-6)}]]
    set yp2 [um [expr {$u1 + $g2 * floor(($y1 - $u1) / $g2 + 1e-6)}]]
    set cy [um [expr {($pb1 + $pb2 - $c) / 2.0}]]
    if {$cy < $ny2 + $T(cont_poly_act) || $cy + $c > $py1 - $T(cont_poly_act) || $d1 < $T(vss_y) + $T(rail_w) / 2.0 + $ms} {
        error "celab_shield_2: band levels do not fit"
    }
    # --- supplies
    apply $col [lindex $a 0] $T(vss_y) $nft
    foreach i {3 5} { apply $col [lindex $b $i] $T(vss_y) $nmt }
    foreach x [list [lindex $a 0] [lindex $a 2]] { apply $col $x $pfb $T(vdd_y) }
    foreach i {0 2 6} { apply $col [lindex $b $i] $pmb $T(vdd_y) }
    # P4a, P4b (series nodes, PMOS columns 3, 5): no wiring; their one-cut
    # Metal1 is below M1.d, so it is drawn up to a space below the VDD rail
    foreach i {3 5} { apply $col [lindex $b $i] $pmb [expr {$T(vdd_y) - $T(rail_w) / 2.0 - $ms}] }
    # --- N3: columns 0, 2 below, 2, 4, 6 above
    foreach i {0 2} { apply $col [lindex $b $i] $d1 $nmt }
    rect m1 [expr {[lindex $b 0] - $me}] $d1 [expr {[lindex $b 2] + $c + $me}] $d2
    foreach i {2 4 6} { apply $col [lindex $b $i] $nmb $u2 }
    rect m1 [expr {[lindex $b 2] - $me}] $u1 [expr {[lindex $b 6] + $c + $me}] $u2
    # --- Y: PMOS columns 1, 4 to a strap, column 1 down to the NMOS cut
    apply $col [lindex $b 4] $y1 $pmt
    apply $col [lindex $b 1] $nmb $pmt
    rect m1 [expr {[lindex $b 1] - $me}] $y1 [expr {[lindex $b 4] + $c + $me}] $y2
    # --- N1: NAND PMOS middle column and NMOS right column, a jog on the
    #     contact row to a pad at the left edge of the OAI Activ, GatPoly from
    #     there over the two N1 gates
    set ncx [um [expr {$bx1 - $c / 2.0}]]
    rect poly [expr {$ncx - $pe}] [expr {$cy - $pe}] [expr {[lindex $h 1] + $l}] [expr {$cy + $c + $pe}]
    rect pc $ncx $cy [expr {$ncx + $c}] [expr {$cy + $c}]
    apply $col [lindex $a 1] $cy $pft
    apply $col [lindex $a 2] $nfb [expr {$cy + $c}]
    rect m1 [expr {[lindex $a 1] - $me}] $cy [expr {$ncx + $c + $me}] [expr {$cy + $c}]
    # --- A pad on the NAND A gate (left, a space from the N1 column), pin
    set acr [expr {[lindex $a 1] - $me - $ms}]
    set acx [expr {$acr - $c}]
    rect poly [expr {$acx - $pe}] [expr {$cy - $pe}] [expr {$gA + $l}] [expr {$cy + $c + $pe}]
    rect pc $acx $cy $acr [expr {$cy + $c}]
    pin A [expr {$acx - $T(m1_wire)}] $pb1 $acr $pb2 input
    # --- B pad over OAI column 4 on the two B gates, pin
    set bcx [lindex $b 4]
    rect poly [lindex $h 3] [expr {$cy - $pe}] [expr {[lindex $h 4] + $l}] [expr {$cy + $c + $pe}]
    rect pc $bcx $cy [expr {$bcx + $c}] [expr {$cy + $c}]
    pin B [expr {$bcx - $T(m1_wire)}] $pb1 [expr {$bcx + $c + $T(m1_wire)}] $pb2 input
    # --- Y pin on the column-1 wire through the band
    set x [lindex $b 1]
    pin Y [expr {$x - $me}] $u1 [expr {$x + $c + $me}] $yp2 output
}

# ----------------------------------------------------------------------
# case made by tests/cases/make_cases.tcl from cells/celab_shield_2/celab_shield_2.tcl: a Metal1 strap from the VSS rail to the VDD rail in an extra site

namespace eval ::celab::case { variable xs 0 }
rename ::celab::util::begin ::celab::case::begin_ref
proc ::celab::util::begin {name n {ties 1}} {
    set w [::celab::case::begin_ref $name [expr {$n + 1}] $ties]
    # the reference's own width, computed as begin computes it (not w - site_w,
    # whose rounding can move a centred drawing by a grid step)
    set ::celab::case::xs [::celab::util::sites $n]
    return $::celab::case::xs
}

rename ::celab::celab_shield_2::draw ::celab::celab_shield_2::draw_ref
proc ::celab::celab_shield_2::draw {} {
    ::celab::celab_shield_2::draw_ref
    upvar #0 ::celab::T T
    set x1 [expr {$::celab::case::xs + $T(tie_cont_x0)}]
    set x2 [expr {$x1 + $T(m1_wire)}]

    set x2 [expr {$x1 + $T(m1_w)}]
    ::celab::util::rect m1 $x1 $T(vss_y) $x2 $T(vdd_y)
}

