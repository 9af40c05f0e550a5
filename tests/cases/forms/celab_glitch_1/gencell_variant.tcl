# celab_glitch_1, generator-built devices only (issue 11 measurement, branch i11b).
# NOT an answer: the fourteen transistors of cells/celab_glitch_1/celab_glitch_1.cdl
# placed with the kit's device generators in their two rows and NO wiring, to
# measure how many sites the devices alone need (build + bin/celab check).
# Columns are shared only between devices of one width and length (a wider
# Activ beside a narrower device's gate breaks Gat.d, so a width step costs an
# Act.b gap):
#   NMOS  CN clk VSS m X1 clk MW cn D (nf 4, 0.42) | M clk S (0.42) |
#         M mw VSS s Q (nf 2, 0.74) | S q VSS (0.30, L 1.0)
#   PMOS  CN clk VDD mw M cn S (nf 3, 0.64) | S q VDD (0.30, L 1.0) + VDD m MW
#         (0.30, sharing VDD) | Q s VDD (1.12)
namespace eval ::celab::celab_glitch_1 {
    variable sites 15   ;# width in sites (measured: the devices fit 15)
    variable pins  {}   ;# no pins: devices only
}

#-----------------------------------------------------------------------
# dev: one generator device, Activ lower-left at x y
#   type nmos|pmos; name instance; w l nf; x y in um
# result: the Activ right edge in um
#-----------------------------------------------------------------------
proc ::celab::celab_glitch_1::dev {type name w l nf x y} {
    upvar #0 ::celab::T T
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf conn_gates 0 \
        viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0
    lassign [::celab::util::place $name $x $y] - - x2
    return $x2
}

#-----------------------------------------------------------------------
# draw: the two device rows, Act.b apart, from the left Activ margin
# result: none
#-----------------------------------------------------------------------
proc ::celab::celab_glitch_1::draw {} {
    variable sites
    upvar #0 ::celab::T T
    set w [::celab::util::begin celab_glitch_1 $sites 1]
    set L $T(gate_l);  set KL $T(glitch_keep_l)
    set wn $T(glitch_wn);  set wk $T(glitch_wk);  set wp $T(glitch_wp)
    set ny $T(ndiff_y1);  set py $T(pdiff_y2)
    set sp $T(activ_space)
    set x $T(activ_x_margin)
    set x [expr {[dev nmos MNA $wn $L 4 $x $ny] + $sp}]
    set x [expr {[dev nmos MN5 $wn $L 1 $x $ny] + $sp}]
    set x [expr {[dev nmos MNC $T(nmos_w) $L 2 $x $ny] + $sp}]
    set xn [dev nmos MN6 $wk $KL 1 $x $ny]
    set x $T(activ_x_margin)
    set x [expr {[dev pmos MPA $wp $L 3 $x [expr {$py - $wp}]] + $sp}]
    set x6 [dev pmos MP6 $wk $KL 1 $x [expr {$py - $wk}]]
    # MP1 shares MP6's VDD column (same width): its Activ starts that
    # column's contact enclosure before the column
    set xc [expr {$x6 - $T(cont_activ_enc) - $T(cont) - $T(cont_activ_enc)}]
    set x [expr {[dev pmos MP1 $wk $L 1 $xc [expr {$py - $wk}]] + $sp}]
    set xp [dev pmos MP7 $T(pmos_w) $L 1 $x [expr {$py - $T(pmos_w)}]]
    if {max($xn, $xp) + $T(activ_x_margin) > $w + 1e-6} {
        error "celab_glitch_1 variant: devices need [format %.3f [expr {max($xn, $xp) + $T(activ_x_margin)}]] um > $w um"
    }
}
