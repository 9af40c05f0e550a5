# celab_srpuf_1 -- lab: power-up / reset-release PUF bit.
# Two cross-coupled 2-input NANDs whose inputs are both RESET_B:
#   Q = !(RESET_B & Q_N),  Q_N = !(RESET_B & Q).
# RESET_B low holds Q = Q_N = 1; when RESET_B rises both NANDs switch on at
# once and the pair falls to Q=1/Q_N=0 or Q=0/Q_N=1 as device mismatch
# decides. The two halves are mirror images of one another (same devices,
# same columns, same gate contacts), so no drawn asymmetry of the devices
# biases the bit. The pair is drawn by ::celab::nandpair::draw (below, the
# same as in cells/celab_arbiter_1/celab_arbiter_1.tcl); the two input pads are joined
# by a Metal2 strap, symmetric about the cell centre.

namespace eval ::celab::celab_srpuf_1 {
    variable sites $::celab::T(latch_sites)  ;# width in sites
    variable pins  {RESET_B Q Q_N}            ;# signal pins
}

# ---- the cross-coupled NAND pair, as in cells/celab_arbiter_1/celab_arbiter_1.tcl
# (copied: a generator is graded as one file and sources nothing)
namespace eval ::celab::nandpair {
    variable xm 0   ;# mirror axis of the pair being drawn, um
}

#-----------------------------------------------------------------------
# nandpair::mx: left edge of the mirror image of a box about the pair's axis
#   x   box left edge in um
#   d   box width in um
# result: mirrored left edge in um, on the grid
#-----------------------------------------------------------------------
proc ::celab::nandpair::mx {x d} {
    variable xm
    return [::celab::util::um [expr {2 * $xm - $x - $d}]]
}

#-----------------------------------------------------------------------
# nandpair::draw: a cross-coupled NAND2 pair, mirror-symmetric about the
#       cell centre, from the kit's device generators: one NMOS and one
#       PMOS sg13_lv_*mos, nf=4 with separate gates, five columns:
#         NMOS  OL | inL | n1 | fbL | VSS | fbR | n2 | inR | OR
#         PMOS VDD | inL | OL | fbL | VDD | fbR | OR | inR | VDD
#       (OL = left output, gated fbL = OR; OR = right output, fbR = OL).
#       Each NAND's series stack has its input next to its output and its
#       feedback gate next to the shared VSS column. The generator contacts
#       n1 and n2; its NMOS contacts are one centred cut (T(pair_ndiffcov)),
#       so each output link runs on Metal1 above them, from the end NMOS
#       column to a strap down from the PMOS output column.
#       Cross-coupling on Metal1 in the band: the left output runs on a
#       high track to the right feedback gate contact, the right output on
#       a low track to the left feedback gate contact.
#   cell    cell name
#   nsites  width in sites
#   inL inR input pin names (left and right NAND)
#   outL outR output pin names (left and right NAND)
# result: list {x1 x2 y1 y2 name} of the two input pads, left first
#         (the cell is left open in Magic for celab::util::finish)
#-----------------------------------------------------------------------
proc ::celab::nandpair::draw {cell nsites inL inR outL outR} {
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    set w [::celab::util::begin $cell $nsites 1]
    set e  $T(cont_activ_enc)
    set c  $T(cont)
    set s  $T(cont_gate_sp)
    set l  $T(gate_l)
    set me $T(m1_end_enc)
    set pe $T(cont_poly_enc)
    set ms $T(m1_space)
    set mw $T(m1_w)
    set sw $T(pin_via_w)
    # --- the two devices: columns at the generator's pitch, Activ centred
    set pitch [expr {$c + 2 * $s + $l}]
    set len [expr {2 * $e + 5 * $c + 8 * $s + 4 * $l}]
    if {$len + 2 * $T(activ_x_margin) > $w} { error "$cell: pair needs [um [expr {$len + 2 * $T(activ_x_margin)}]] um, cell is $w" }
    set x0 [um [expr {($w - $len) / 2.0}]]
    set xm [expr {$x0 + $len / 2.0}]
    set ::celab::nandpair::xm $xm
    set ny1 $T(ndiff_y1);  set ny2 [expr {$ny1 + $T(nmos_w)}]
    set py2 $T(pdiff_y2);  set py1 [expr {$py2 - $T(pmos_w)}]
    set pfull [expr {$T(pmos_w) - 2 * $e}]
    set pcov [expr {100.0 * ($pfull - 2 * $T(pair_ptrim)) / $pfull}]
    set dev [list l $l nf 4 conn_gates 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0]
    magic::gencell sg13g2::sg13_lv_nmos MN w $T(nmos_w) diffcov $T(pair_ndiffcov) {*}$dev
    place MN $x0 $ny1
    magic::gencell sg13g2::sg13_lv_pmos MP w $T(pmos_w) diffcov $pcov {*}$dev
    place MP $x0 $py1
    set cx {}
    for {set i 0} {$i < 5} {incr i} { lappend cx [um [expr {$x0 + $e + $i * $pitch}]] }
    lassign $cx c0 c1 c2
    set gS [um [expr {$c0 + $c + $s}]]
    set gF [um [expr {$c1 + $c + $s}]]
    # the generator's contact Metal1: NMOS one centred cut, PMOS trimmed
    set nmb [um [expr {$ny1 + ($T(nmos_w) - $c) / 2.0}]]
    set nmt [expr {$nmb + $c}]
    set pmb [expr {$py1 + $e + $T(pair_ptrim)}]
    # --- y of the band: links, gate contacts, tracks, pins
    set lkb  [expr {$nmt + $ms}]                      ;# output link
    set lkt  [expr {$lkb + $mw}]
    set lcy1 [expr {$ny2 + $T(cont_poly_act)}]        ;# low GatPoly contact
    set lcy2 [expr {$lcy1 + $c}]
    set hcy2 [expr {$py1 - $T(cont_poly_act)}]        ;# high GatPoly contact
    set hcy1 [expr {$hcy2 - $c}]
    set lwt  [expr {$hcy1 - $ms}]                     ;# low track
    set lwb  [expr {$lwt - $mw}]
    set hwb  [expr {$lcy2 + $ms}]                     ;# high track
    set hwt  [expr {$hwb + $mw}]
    if {$hwt + $ms > $pmb} { error "$cell: high track too close to the PMOS contacts" }
    set piny1 [expr {$lkt + $ms}]                     ;# input pin band
    set piny2 [expr {$pmb - $ms}]
    # --- x of the band, from the axis out: the feedback pads one GatPoly
    #     space apart across it, the output strap one M1.b left of the left
    #     landing, the input pin one M1.b left of the strap
    set lw  [expr {$c + 2 * $me}]
    set lnd [um [expr {$xm - $T(poly_space) / 2.0 - $pe - $c - $me}]]
    set fcx [expr {$lnd + $me}]
    set sx2 [expr {$lnd - $ms}]
    set sx1 [expr {$sx2 - $sw}]
    if {$sx2 <= $c1 - $me || $fcx - $pe > $gF + $l || $fcx + $c + $pe < $gF} {
        error "$cell: strap or feedback pad off its column"
    }
    set pr [expr {$sx1 - $ms}]
    set pl [expr {$pr - $T(m1_wire)}]
    # --- gates joined through the band
    foreach g [list $gS $gF [mx $gF $l] [mx $gS $l]] { rect poly $g $ny2 [expr {$g + $l}] $py1 }
    # --- supply columns: NMOS middle to VSS, PMOS ends and middle to VDD
    rect m1 $c2 $T(vss_y) [expr {$c2 + $c}] $nmt
    # the VSS column's Metal1 rises to one M1.b under the low track, as the
    # VDD column's (the generator's contact Metal1) ends one M1.b over the
    # high track: the two cross tracks see the same rail metal
    rect m1 $c2 $nmb [expr {$c2 + $c}] [expr {$lwb - $ms}]
    foreach x [list $c0 $c2 [mx $c0 $c]] { rect m1 $x $pmb [expr {$x + $c}] $T(vdd_y) }
    # --- outputs: end NMOS column up to the link, link to the strap, strap
    #     up into the PMOS output column (left as drawn, right mirrored)
    #     (the strap narrows above the pin band to keep M1.b from the
    #     generator's VDD column Metal1, which is me wider than its cuts)
    set nx1 [expr {$c0 + $c + $me + $ms}]
    if {$sx2 - $nx1 < $mw} { error "$cell: no room for the strap beside the VDD column" }
    foreach {xo x1 x2 n1 n2} [list $c0 $sx1 $sx2 $nx1 $sx2 \
                                [mx $c0 $c] [mx $sx2 0] [mx $sx1 0] [mx $sx2 0] [mx $nx1 0]] {
        rect m1 $xo $nmb [expr {$xo + $c}] $lkt
        rect m1 [expr {min($xo, $x1)}] $lkb [expr {max($xo + $c, $x2)}] $lkt
        rect m1 $x1 $lkb $x2 $piny2
        rect m1 $n1 $piny2 $n2 [expr {$pmb + $c}]
    }
    # --- stack nodes n1, n2: the generator's one-cut Metal1 is below M1.d;
    #     extended down over the Activ to the minimum area
    set nh [expr {$T(m1_area) / ($c + 2 * $me)}]
    foreach x [list $c1 [mx $c1 $c]] {
        rect m1 [expr {$x - $me}] [um [expr {$nmt - $nh - $T(grid) / 2.0}]] [expr {$x + $c + $me}] $nmt
    }
    # --- feedback gate contacts: left low, right high (mirrored x)
    set frc [mx $fcx $c]
    rect poly [expr {$fcx - $pe}] [expr {$lcy1 - $pe}] [expr {$fcx + $c + $pe}] [expr {$lcy2 + $pe}]
    rect poly [expr {$frc - $pe}] [expr {$hcy1 - $pe}] [expr {$frc + $c + $pe}] [expr {$hcy2 + $pe}]
    rect pc $fcx $lcy1 [expr {$fcx + $c}] $lcy2
    rect pc $frc $hcy1 [expr {$frc + $c}] $hcy2
    rect m1 $lnd $lwb [expr {$lnd + $lw}] $lcy2
    set rl [mx $lnd $lw]
    rect m1 $rl $hcy1 [expr {$rl + $lw}] $hwt
    rect m1 $sx1 $hwb [expr {$rl + $lw}] $hwt                  ;# left output -> right fb gate
    rect m1 $lnd $lwb [mx $sx1 0] $lwt                          ;# right output -> left fb gate
    # --- output pins on the straps in the pin band
    pin $outL $sx1 $piny1 $sx2 $piny2 output
    pin $outR [mx $sx2 0] $piny1 [mx $sx1 0] $piny2 output
    # --- input pads: GatPoly pad under the pin Metal1 reaching the input gate
    set icx [um [expr {($pl + $pr - $c) / 2.0}]]
    set icy [um [expr {($piny1 + $piny2 - $c) / 2.0}]]
    set ipads {}
    foreach {x1 x2 cx g name} [list $pl $pr $icx $gS $inL \
                                   [mx $pr 0] [mx $pl 0] [mx $icx $c] [mx $gS $l] $inR] {
        set px1 [expr {min($cx - $pe, $g)}]
        set px2 [expr {max($cx + $c + $pe, $g + $l)}]
        rect poly $px1 [expr {$icy - $pe}] $px2 [expr {$icy + $c + $pe}]
        rect pc $cx $icy [expr {$cx + $c}] [expr {$icy + $c}]
        rect m1 $x1 $piny1 $x2 $piny2
        lappend ipads [list $x1 $x2 $piny1 $piny2 $name]
    }
    return $ipads
}

# ---- end of the NAND pair

#-----------------------------------------------------------------------
# draw: the PUF bit. Left NAND: output Q; right NAND: output Q_N; both
#       inputs RESET_B (pin on the left pad, Metal2 to the right pad).
# result: none (the cell is left open in Magic for celab::util::finish)
#-----------------------------------------------------------------------
proc ::celab::celab_srpuf_1::draw {} {
    variable sites
    upvar #0 ::celab::T T
    set ipads [::celab::nandpair::draw celab_srpuf_1 $sites RESET_B RESET_B Q Q_N]
    # Metal2 strap joining the two input pads through one Via1 each, at the
    # top of each pad (Metal1 endcap above it)
    set v  $T(via1)
    set vb $T(via1_border)
    set xs {}
    foreach pad $ipads {
        lassign $pad x1 x2 y1 y2
        set vy [::celab::util::um [expr {$y2 - $T(via1_m1_enc) - $v}]]
        set vx [::celab::util::um [expr {($x1 + $x2 - $v) / 2.0}]]
        ::celab::util::rect via1 [expr {$vx - $vb}] [expr {$vy - $vb}] [expr {$vx + $v + $vb}] [expr {$vy + $v + $vb}]
        lappend xs $vx
    }
    set m2e $T(via1_m2_end)
    set m2h [expr {max($T(m2_w), $v + 2 * $T(via1_m2_enc))}]
    set m2y [::celab::util::um [expr {$vy + $v / 2.0 - $m2h / 2.0}]]
    ::celab::util::rect m2 [expr {[lindex $xs 0] - $m2e}] $m2y [expr {[lindex $xs 1] + $v + $m2e}] [expr {$m2y + $m2h}]
    # the pin: the whole left pad (its Via1 inside), painted last
    lassign [lindex $ipads 0] x1 x2 y1 y2
    ::celab::util::pin RESET_B $x1 $y1 $x2 $y2 input
}

# ----------------------------------------------------------------------
# case made by tests/cases/make_cases.tcl from cells/celab_srpuf_1/celab_srpuf_1.tcl: a Metal1 strap from the VSS rail to the VDD rail in an extra site

namespace eval ::celab::case { variable xs 0 }
rename ::celab::util::begin ::celab::case::begin_ref
proc ::celab::util::begin {name n {ties 1}} {
    set w [::celab::case::begin_ref $name [expr {$n + 1}] $ties]
    # the reference's own width, computed as begin computes it (not w - site_w,
    # whose rounding can move a centred drawing by a grid step)
    set ::celab::case::xs [::celab::util::sites $n]
    return $::celab::case::xs
}

rename ::celab::celab_srpuf_1::draw ::celab::celab_srpuf_1::draw_ref
proc ::celab::celab_srpuf_1::draw {} {
    ::celab::celab_srpuf_1::draw_ref
    upvar #0 ::celab::T T
    set x1 [expr {$::celab::case::xs + $T(tie_cont_x0)}]
    set x2 [expr {$x1 + $T(m1_wire)}]

    set x2 [expr {$x1 + $T(m1_w)}]
    ::celab::util::rect m1 $x1 $T(vss_y) $x2 $T(vdd_y)
}

