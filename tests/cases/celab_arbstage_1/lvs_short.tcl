# celab_arbstage_1 -- arbiter-PUF switch: a crossed pair of 2:1 multiplexers.
#   C = 0: XA = A, XB = B (straight)      C = 1: XA = B, XB = A (crossed)
# The layout is mirror-symmetric about the cell's vertical centre line:
#   | invA | muxA: CN A B C | C-inverter (2 fingers) | muxB: C A B CN | invB |
# Each mux is an AOI22 Z = !(D0 & CN | D1 & C) followed by an inverter, so
# both outputs are non-inverting.  muxB is the mirror image of muxA with the
# data inputs exchanged, hence the path A->XA is the mirror of B->XB and
# B->XA the mirror of A->XB for either challenge.
#   NMOS (each mux)  VSS -CN- n1 -D0- Z -D1- n2 -C- VSS
#   PMOS (each mux)  m -CN- VDD -D0- m -D1- Z -C- m          (m: Metal2 strap)
# The PMOS Activ is broken between a mux's m node and its neighbours' VDD,
# and the NMOS Activ there too (each side of a break has its own VSS
# contact). Every transistor is a kit device generator (magic::gencell
# sg13_lv_nmos / sg13_lv_pmos, one gate each, placed at its gate column):
# where two gates are a contact apart their end contacts coincide or overlap
# and merge, so each run of gates is one diffusion as before, with the
# series nodes n1 and n2 contacted too.
# Gate contacts sit in one row between the devices; A rises to a Metal2
# track over the PMOS row, B and CN drop to Metal2 tracks over the NMOS row,
# C runs in GatPoly across the four C gates in the middle.

namespace eval ::celab::celab_arbstage_1 {
    variable sites 19                ;# width in sites (kit: two sg13g2_mux2_1 = 20)
    variable pins  {A B C XA XB}     ;# signal pins in port order
    variable W 0                     ;# cell width while drawing (um)
}

#-----------------------------------------------------------------------
# R: paint on one side of the mirror axis
#   side    0 = as given, 1 = mirrored about the cell centre (x -> W - x)
#   layer   Magic type; x1..y2 box in um (left-half coordinates)
# result: list {x1 y1 x2 y2} actually painted
#-----------------------------------------------------------------------
proc ::celab::celab_arbstage_1::R {side layer x1 y1 x2 y2} {
    variable W
    if {$side} { lassign [list [expr {$W - $x2}] [expr {$W - $x1}]] x1 x2 }
    ::celab::util::rect $layer $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

#-----------------------------------------------------------------------
# X: an x coordinate of the left half seen from one side
#   side  0 | 1;  x  left-half x in um
# result: x (side 0) or W - x (side 1)
#-----------------------------------------------------------------------
proc ::celab::celab_arbstage_1::X {side x} {
    variable W
    return [expr {$side ? $W - $x : $x}]
}

#-----------------------------------------------------------------------
# draw: the switch cell.
# result: none (the cell is left open in Magic for celab::util::finish)
#-----------------------------------------------------------------------
proc ::celab::celab_arbstage_1::draw {} {
    variable sites
    variable W
    upvar #0 ::celab::T T
    namespace import -force ::celab::util::via1 ::celab::util::pin ::celab::util::place
    set W [::celab::util::begin celab_arbstage_1 $sites 1]
    set e  $T(cont_activ_enc)
    set c  $T(cont)
    set gs $T(cont_gate_sp)
    set l  $T(gate_l)
    set me $T(m1_end_enc)
    set ms $T(m1_space)
    set pe $T(cont_poly_enc)
    set p  $T(pc_pad)
    set ps $T(poly_space)
    set half [expr {$T(via1) / 2.0}]
    set ny1 $T(ndiff_y1); set ny2 [expr {$ny1 + $T(nmos_w)}]
    set py2 $T(pdiff_y2); set py1 [expr {$py2 - $T(pmos_w)}]

    #--- band rows (as celab_shield_1): poly contacts, Metal1 strap above
    set pcy  [expr {$ny2 + $T(cont_poly_act)}]
    set vcy  [expr {$pcy + $c / 2.0}]
    set padb [expr {$vcy - $half - $T(via1_m1_enc)}]
    set padw [expr {$c + 2 * $me}]
    set padt [expr {max($vcy + $half + $T(via1_m1_enc), $padb + ceil($T(m1_area) / $padw / $T(grid)) * $T(grid))}]
    set hy1  [expr {$padt + $ms}]                   ;# Z strap
    set hy2  [expr {$hy1 + $T(m1_w)}]
    set pvy1 [expr {$hy2 + $ms + $me}]              ;# short PMOS columns: first contact
    # Metal2 tracks
    set m2w  $T(m2_w)
    set bt2  [expr {$vcy - $half - $T(via1_m2_end) - $T(m2_space)}]   ;# B, over the NMOS row, clear of the pad vias
    set bt1  [expr {$bt2 - $m2w}]
    set ct2  [expr {$bt1 - $T(m2_space)}]                ;# CN, below B
    set ct1  [expr {$ct2 - $m2w}]
    set pc2  [expr {$py2 - $e}]
    set mty  [expr {$pc2 - $half - $T(via1_m1_enc) + $me}]  ;# m via centre, top of the m columns
    set mt1  [expr {$mty - $m2w / 2.0}]                    ;# m track
    set at2  [expr {$mt1 - $T(m2_space)}]                  ;# A, below m
    set at1  [expr {$at2 - $m2w}]
    if {$at1 < $vcy + $half + $T(via1_m2_end)} { error "celab_arbstage_1: A track overlaps the pad row" }

    #--- columns of the left half (left edges, um)
    set pad_off [expr {$ms - $gs + $me - $pe}]       ;# pad shift so its Metal1 clears a neighbouring column
    set ax1  $T(activ_x_margin)
    set xo   [expr {$ax1 + $e}]                      ;# XA column
    set g0   [expr {$xo + $c + $gs}]                 ;# inverter gate (Z)
    set xv0  [expr {$g0 + $l + $gs}]                 ;# PMOS VDD of the inverter
    set pa1  [expr {$xv0 + $c + $e}]                 ;# PMOS Activ break
    set pa2  [expr {$pa1 + $T(activ_space)}]
    set xm0  [expr {$pa2 + $e}]                      ;# PMOS m
    set g1   [expr {$xm0 + $c + $gs}]                ;# CN
    set x1   [expr {$g1 + $l + $gs}]                 ;# PMOS VDD, NMOS n1
    # D0 pad left of its gate, a poly space right of gate CN
    set g2   [expr {max($x1 + $c + $gs, $g1 + $ps + $pad_off + $p)}]  ;# D0 (A on side 0)
    set xz   [expr {$g2 + $l + $gs}]                 ;# NMOS Z, PMOS m
    set g3   [expr {$xz + $c + $gs}]                 ;# D1 (B on side 0)
    set xzp  [expr {$g3 + $l + $gs}]                 ;# PMOS Z, NMOS n2
    # D1 pad sits right of its gate; C (no pad) a poly space further
    set d1px [expr {$g3 + $pad_off}]
    set g4   [expr {max($xzp + $c + $gs, $d1px + $p + $ps)}]  ;# C
    set xm2  [expr {$g4 + $l + $gs}]                 ;# PMOS m
    set pb1  [expr {$xm2 + $c + $e}]
    set pb2  [expr {$pb1 + $T(activ_space)}]
    set xv1  [expr {$pb2 + $e}]                      ;# PMOS VDD of the C inverter
    set g5   [expr {$xv1 + $c + $gs}]                ;# C (inverter)
    set xcn  [expr {$g5 + $l + $gs}]                 ;# CN column (centre)
    set need [expr {2 * ($xcn + $c / 2.0)}]
    if {$need > $W} { error "celab_arbstage_1: needs [format %.3f $need] um, $sites sites give $W" }
    # centre the drawing: shift every left-half x by the slack / 2 (on grid)
    set sh [::celab::util::um [expr {floor(($W - $need) / 2.0 / $T(grid)) * $T(grid)}]]
    foreach v {ax1 xo g0 xv0 pa1 pa2 xm0 g1 x1 g2 xz g3 xzp d1px g4 xm2 pb1 pb2 xv1 g5 xcn} {
        set $v [expr {[set $v] + $sh}]
    }
    # xcn must now sit on the centre line
    if {abs($xcn + $c / 2.0 - $W / 2.0) > $T(grid) / 2.0} { error "celab_arbstage_1: not centred" }
    set d0px [expr {$g2 + $l - $pad_off - $p}]      ;# D0 pad left of its gate
    set cnpx [expr {$g1 + $l - $pad_off - $p}]      ;# CN pad left of its gate
    set zpx  [expr {$xo + $c + $ms - $pe + $me}]    ;# Z pad: its Metal1 a space right of the X column

    #--- the devices: one NMOS and one PMOS generator device per gate
    #    column, contacts two cuts tall and centred (diffcov) so that the
    #    short VSS/VDD columns and the band straps clear them
    set dev [list l $l nf 1 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0]
    set ncov [expr {100.0 * $T(cont_2cut_h) / ($T(nmos_w) - 2 * $e)}]
    set pcov [expr {100.0 * $T(cont_2cut_h) / ($T(pmos_w) - 2 * $e)}]
    set k 0
    foreach side {0 1} {
        foreach g [list $g0 $g1 $g2 $g3 $g4 $g5] {
            # Activ left edge: a contact and its spaces left of the gate
            set ax [expr {$g - $gs - $c - $e}]
            if {$side} { set ax [expr {$W - $g - $l - $gs - $c - $e}] }
            magic::gencell sg13g2::sg13_lv_nmos MN$k w $T(nmos_w) {*}$dev diffcov $ncov
            place MN$k $ax $ny1
            magic::gencell sg13g2::sg13_lv_pmos MP$k w $T(pmos_w) {*}$dev diffcov $pcov
            place MP$k $ax $py1
            incr k
        }
    }
    set nct [::celab::util::um [expr {($ny1 + $ny2 + $T(cont_2cut_h)) / 2.0}]]

    #--- centre: CN column with its Metal1 through the band, C strap in GatPoly
    R 0 m1  $xcn [expr {$ny1 + $e - $me}] [expr {$xcn + $c}] [expr {$pc2 + $me}]
    set cnv [expr {$xcn + $c / 2.0}]
    set cy  [expr {($ct1 + $ct2) / 2.0}]
    via1 $cnv $cy v h

    set pins_xy {}
    foreach side {0 1} {
        # nets of this side's mux
        if {$side == 0} { set D0 A; set D1 B; set Xn XA } else { set D0 B; set D1 A; set Xn XB }
        #--- gates: the band part joins P and N
        foreach g [list $g0 $g1 $g2 $g3 $g4 $g5] {
            set gx [X $side $g]
            if {$side} { set gx [expr {$gx - $l}] }
            ::celab::util::rect poly $gx $ny2 [expr {$gx + $l}] $py1
        }
        #--- output column X (full height, output pin)
        set xr [R $side m1 $xo [expr {$ny1 + $e - $me}] [expr {$xo + $c}] [expr {$pc2 + $me}]]
        pin $Xn {*}$xr output
        #--- VSS columns to the rail: both sides of each Activ break
        foreach x [list $xv0 $xm0 $xm2 $xv1] {
            R $side m1 $x $T(vss_y) [expr {$x + $c}] $nct
        }
        #--- VDD columns (short) to the rail
        foreach x [list $xv0 $x1 $xv1] {
            R $side m1 $x [expr {$pvy1 - $me}] [expr {$x + $c}] $T(vdd_y)
        }
        #--- m columns (short) with vias, joined by the m track
        foreach x [list $xm0 $xz $xm2] {
            R $side m1 $x [expr {$pvy1 - $me}] [expr {$x + $c}] [expr {$pc2 + $me}]
            via1 [X $side [expr {$x + $c / 2.0}]] $mty v h
        }
        R $side m2 [expr {$xm0 + $c / 2.0 - $half - $T(via1_m2_end)}] $mt1 \
                   [expr {$xm2 + $c / 2.0 + $half + $T(via1_m2_end)}] [expr {$mt1 + $m2w}]
        #--- Z: NMOS column and PMOS column joined by the strap, to the inverter gate pad
        R $side m1 $xz [expr {$ny1 + $e - $me}] [expr {$xz + $c}] $hy2
        R $side m1 $xzp $hy1 [expr {$xzp + $c}] [expr {$pc2 + $me}]
        set zcx [expr {$zpx + $pe}]
        R $side m1 [expr {$zcx - $me}] $hy1 [expr {$xzp + $c}] $hy2
        #--- gate pads: Z (inverter), CN, D0, D1
        foreach {net px} [list Z $zpx CN $cnpx $D0 $d0px $D1 $d1px] {
            R $side poly $px [expr {$pcy - $pe}] [expr {$px + $p}] [expr {$pcy + $c + $pe}]
            set cx [expr {$px + $pe}]
            R $side pc $cx $pcy [expr {$cx + $c}] [expr {$pcy + $c}]
            set mtop [expr {$net eq "Z" ? $hy2 : $padt}]
            set mr [R $side m1 [expr {$cx - $me}] $padb [expr {$cx + $c + $me}] $mtop]
            set vx [X $side [expr {$cx + $c / 2.0}]]
            switch -- $net {
                A  { set v [via1 $vx $vcy v v]
                     ::celab::util::rect m2 [lindex $v 0] [lindex $v 1] [lindex $v 2] $at2
                     dict set pins_xy A$side $vx
                     if {$side == 0} { pin A {*}$mr input } }
                B  { set v [via1 $vx $vcy v v]
                     ::celab::util::rect m2 [lindex $v 0] $bt1 [lindex $v 2] [lindex $v 3]
                     dict set pins_xy B$side $vx
                     if {$side == 1} { pin B {*}$mr input } }
                CN { set v [via1 $vx $vcy v v]
                     ::celab::util::rect m2 [lindex $v 0] $ct1 [lindex $v 2] [lindex $v 3]
                     dict set pins_xy CN$side $vx }
            }
        }
        #--- C: GatPoly strap from gate C to the centre, contact pad between
        R $side poly $g4 [expr {$pcy - $pe}] [expr {$W / 2.0}] [expr {$pcy + $c + $pe}]
        set ccx [expr {($g4 + $l + $g5 - $c) / 2.0}]
        R $side pc $ccx $pcy [expr {$ccx + $c}] [expr {$pcy + $c}]
        set mr [R $side m1 [expr {$ccx - $me}] $padb [expr {$ccx + $c + $me}] $padt]
        if {$side == 0} { pin C {*}$mr input }
    }
    #--- Metal2 tracks between the two sides
    set h2 [expr {$m2w / 2.0}]
    # A and B tracks both span the outer pair of data pads (A0 .. B1 = W - A0),
    # so each track passes over both Z columns: the two muxes see the same
    # coupling to A and to B (a track only as long as its own pads would
    # cover ZA but not ZB).
    set dx1 [expr {min([dict get $pins_xy A0], [dict get $pins_xy B0]) - $h2}]
    set dx2 [expr {max([dict get $pins_xy A1], [dict get $pins_xy B1]) + $h2}]
    ::celab::util::rect m2 $dx1 $at1 $dx2 $at2
    ::celab::util::rect m2 $dx1 $bt1 $dx2 $bt2
    ::celab::util::rect m2 [expr {[dict get $pins_xy CN0] - $h2}] $ct1 [expr {[dict get $pins_xy CN1] + $h2}] $ct2
}

# ----------------------------------------------------------------------
# case made by tests/cases/make_cases.tcl from cells/celab_arbstage_1/celab_arbstage_1.tcl: a Metal1 strap from the VSS rail to the VDD rail in an extra site

namespace eval ::celab::case { variable xs 0 }
rename ::celab::util::begin ::celab::case::begin_ref
proc ::celab::util::begin {name n {ties 1}} {
    set w [::celab::case::begin_ref $name [expr {$n + 1}] $ties]
    # the reference's own width, computed as begin computes it (not w - site_w,
    # whose rounding can move a centred drawing by a grid step)
    set ::celab::case::xs [::celab::util::sites $n]
    return $::celab::case::xs
}

rename ::celab::celab_arbstage_1::draw ::celab::celab_arbstage_1::draw_ref
proc ::celab::celab_arbstage_1::draw {} {
    ::celab::celab_arbstage_1::draw_ref
    upvar #0 ::celab::T T
    set x1 [expr {$::celab::case::xs + $T(tie_cont_x0)}]
    set x2 [expr {$x1 + $T(m1_wire)}]

    set x2 [expr {$x1 + $T(m1_w)}]
    ::celab::util::rect m1 $x1 $T(vss_y) $x2 $T(vdd_y)
}

