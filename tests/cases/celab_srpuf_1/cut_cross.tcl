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
#       cell centre. One NMOS and one PMOS Activ strip, nine columns:
#         NMOS  OL | inL | n1 | fbL | VSS | fbR | n2 | inR | OR
#         PMOS VDD | inL | OL | fbL | VDD | fbR | OR | inR | VDD
#       (OL = left output, gated fbL = OR; OR = right output, fbR = OL).
#       Each NAND's series stack has its input next to its output and its
#       feedback gate next to the shared VSS column.
#       Cross-coupling on Metal1 in the band between the devices: the left
#       output runs on a high track to the right feedback gate contact, the
#       right output on a low track to the left feedback gate contact.
#   cell    cell name
#   nsites  width in sites
#   inL inR input pin names (left and right NAND); with tie=1 inR is unused
#   outL outR output pin names (left and right NAND)
#   tie     1 = both inputs are one net (inL): the right input pad is joined
#           to the left one by a Metal2 strap over the cell, pin on the left
# result: none (the cell is left open in Magic for celab::util::finish)
#-----------------------------------------------------------------------
proc ::celab::nandpair::draw {cell nsites inL inR outL outR {tie 0}} {
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::*
    set w [::celab::util::begin $cell $nsites 1]
    set e  $T(cont_activ_enc)
    set c  $T(cont)
    set s  $T(cont_gate_sp)
    set l  $T(gate_l)
    set me $T(m1_end_enc)
    set p  $T(pc_pad)
    set pe $T(cont_poly_enc)
    set ms $T(m1_space)
    set mw $T(m1_w)
    # --- left half, x from the Activ left edge (0); the right half mirrors it
    set c0  $e
    set gS  [expr {$c0 + $c + $s}]
    set c1  [expr {$gS + $l + $s}]
    set gF  [expr {$c1 + $c + $s}]
    # feedback-gate contact: its Metal1 one space right of the output strap
    set lnd [expr {$c1 + $c + $ms}]
    set fcx [expr {$lnd + $me}]
    set fpx [expr {$fcx - $pe}]
    # mirror axis: half a GatPoly space right of that pad (pads of both halves
    # may share a y band)
    set xm  [expr {$fpx + $p + $T(poly_space) / 2.0}]
    set c2  [expr {$xm - $c / 2.0}]
    if {$c2 < $gF + $l + $s} { error "$cell: shared column too close to the feedback gate" }
    set len [expr {2.0 * $xm}]
    if {$len + 2 * $T(activ_x_margin) > $w} { error "$cell: pair needs [um [expr {$len + 2 * $T(activ_x_margin)}]] um, cell is $w" }
    set x0  [um [expr {($w - $len) / 2.0}]]
    # absolute positions; mx = mirror of a box's left edge for width d
    foreach v {c0 gS c1 gF lnd fcx fpx xm c2} { set $v [um [expr {[set $v] + $x0}]] }
    set ax1 $x0
    set ax2 [um [expr {$x0 + $len}]]
    set ::celab::nandpair::xm $xm
    # --- y: devices, then the band tracks
    set ny1 $T(ndiff_y1);  set ny2 [expr {$ny1 + $T(nmos_w)}]
    set py2 $T(pdiff_y2);  set py1 [expr {$py2 - $T(pmos_w)}]
    set lcy1 [expr {$ny2 + $T(cont_poly_act)}]        ;# low GatPoly contact bottom
    set hcy2 [expr {$py1 - $T(cont_poly_act)}]        ;# high GatPoly contact top
    set hcy1 [expr {$hcy2 - $c}]
    set lcy2 [expr {$lcy1 + $c}]
    set lwt  [expr {$hcy1 - $ms}]                     ;# low track top
    set lwb  [expr {$lwt - $mw}]
    set hwb  [expr {$lcy2 + $ms}]                     ;# high track bottom
    set hwt  [expr {$hwb + $mw}]
    set nm2t [expr {$lwb - $ms}]                      ;# shared VSS column Metal1 top
    set pm2b [expr {$hwt + $ms}]                      ;# shared VDD column Metal1 bottom
    set nmt  [expr {$ny2 - $e + $me}]                 ;# output NMOS column Metal1 top
    set pmb  [expr {$py1 + $e - $me}]                 ;# PMOS columns Metal1 bottom
    set piny1 [expr {$nmt + $ms}]                     ;# input pin band
    set piny2 [expr {$pmb - $ms}]
    # --- diffusion and gates
    rect ndiff $ax1 $ny1 $ax2 $ny2
    rect pdiff $ax1 $py1 $ax2 $py2
    foreach g [list $gS $gF [mx $gF $l] [mx $gS $l]] {
        gate nmos $g $l $ny1 $ny2
        gate pmos $g $l $py1 $py2
        rect poly $g $ny2 [expr {$g + $l}] $py1
    }
    # --- supply columns
    dcont ndc $c2 [expr {$ny1 + $e}] [expr {$nm2t - $me}]
    rect m1 $c2 $T(vss_y) [expr {$c2 + $c}] $nm2t
    dcont pdc $c2 [expr {$pm2b + $me}] [expr {$py2 - $e}]
    rect m1 $c2 $pm2b [expr {$c2 + $c}] $T(vdd_y)
    foreach x [list $c0 [mx $c0 $c]] {
        dcont pdc $x [expr {$py1 + $e}] [expr {$py2 - $e}]
        rect m1 $x $pmb [expr {$x + $c}] $T(vdd_y)
    }
    # --- outputs: end NMOS column, link over the NMOS top, strap up the
    #     PMOS output column (left as drawn, right mirrored)
    foreach {xo xs} [list $c0 $c1 [mx $c0 $c] [mx $c1 $c]] {
        dcont ndc $xo [expr {$ny1 + $e}] [expr {$ny2 - $e}]
        dcont pdc $xs [expr {$py1 + $e}] [expr {$py2 - $e}]
        rect m1 [expr {min($xo, $xs)}] [expr {$nmt - $mw}] [expr {max($xo, $xs) + $c}] $nmt
        rect m1 $xs [expr {$nmt - $mw}] [expr {$xs + $c}] $pmb
    }
    # --- feedback gate contacts: left low, right high (mirrored x)
    set fr [mx $fpx $p]
    rect poly $gF [expr {$lcy1 - $pe}] [expr {$fpx + $p}] [expr {$lcy2 + $pe}]
    rect poly $fr [expr {$hcy1 - $pe}] [expr {[mx $gF $l] + $l}] [expr {$hcy2 + $pe}]
    rect pc $fcx $lcy1 [expr {$fcx + $c}] $lcy2
    set frc [mx $fcx $c]
    rect pc $frc $hcy1 [expr {$frc + $c}] $hcy2
    # landings and the two cross tracks
    set lw [expr {$c + 2 * $me}]
    rect m1 $lnd $lwb [expr {$lnd + $lw}] $lcy2
    set rl [mx $lnd $lw]
    rect m1 $rl $hcy1 [expr {$rl + $lw}] $hwt
    rect m1 [expr {$c1 + $c + $ms}] $hwb [expr {$rl + $lw}] $hwt   ;# case: cut, starts a Metal1 space right of the left output
    rect m1 $lnd $lwb [expr {[mx $c1 $c] + $c}] $lwt           ;# right output -> left fb gate
    # --- output pins on the straps in the band
    pin $outL $c1 $piny1 [expr {$c1 + $c}] $piny2 output
    set r1 [mx $c1 $c]
    pin $outR $r1 $piny1 [expr {$r1 + $c}] $piny2 output
    # --- input pads: pin Metal1 one space left of the output strap, GatPoly
    #     pad under it reaching the input gate
    set pr [expr {$c1 - $ms}]
    set pl [expr {$pr - $T(m1_wire)}]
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
        lappend ipads [list $x1 $x2 $name]
    }
    if {$tie} {
        # Metal2 strap joining the two input pads through one Via1 each
        set v  $T(via1)
        set vb $T(via1_border)
        # Via1 at the top of the pad (Metal1 endcap above it), so the pad's
        # lower part stays plain Metal1 for the pin
        set vy [um [expr {$piny2 - $T(via1_m1_enc) - $v}]]
        # pin below it; height an even number of grid steps so that the
        # label (at the pin centre) stays on the grid
        set g2 [expr {2 * $T(grid)}]
        set pin_top [um [expr {$piny1 + $g2 * floor(($vy - $vb - $piny1) / $g2 + 1e-6)}]]
        set xs {}
        foreach pad $ipads {
            lassign $pad x1 x2 -
            set vx [um [expr {($x1 + $x2 - $v) / 2.0}]]
            rect via1 [expr {$vx - $vb}] [expr {$vy - $vb}] [expr {$vx + $v + $vb}] [expr {$vy + $v + $vb}]
            lappend xs $vx
        }
        set m2e $T(via1_m2_end)
        set m2h [expr {max($T(m2_w), $v + 2 * $T(via1_m2_enc))}]
        set m2y [um [expr {$vy + $v / 2.0 - $m2h / 2.0}]]
        rect m2 [expr {[lindex $xs 0] - $m2e}] $m2y [expr {[lindex $xs 1] + $v + $m2e}] [expr {$m2y + $m2h}]
    }
    # pins last, so that no later paint (Via1) replaces the labelled Metal1
    foreach pad $ipads {
        lassign $pad x1 x2 name
        if {!$tie} {
            pin $name $x1 $piny1 $x2 $piny2 input
        } elseif {$pad eq [lindex $ipads 0]} {
            pin $name $x1 $piny1 $x2 $pin_top input
        }
    }
}

# ---- end of the NAND pair

#-----------------------------------------------------------------------
# draw: the PUF bit. Left NAND: output Q; right NAND: output Q_N; both
#       inputs RESET_B (pin on the left pad, Metal2 to the right pad).
# result: none (the cell is left open in Magic for celab::util::finish)
#-----------------------------------------------------------------------
proc ::celab::celab_srpuf_1::draw {} {
    variable sites
    ::celab::nandpair::draw celab_srpuf_1 $sites RESET_B RESET_B Q Q_N 1
}

# ----------------------------------------------------------------------
# case made by tests/cases/make_cases.tcl from cells/celab_srpuf_1/celab_srpuf_1.tcl: the cross-coupling track from the left output to the right feedback gate cut at the output (marked "case:" above)
