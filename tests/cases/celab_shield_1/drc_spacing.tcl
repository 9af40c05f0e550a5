# celab_shield_1 -- shield compare: Y = A XNOR B.
# A is the driven shield wire, B the wire returned from the far end of the
# shield; Y stays 1 while both agree and falls to 0 when the shield is cut or
# forced.  Ten transistors: a NAND2 (A, B -> N1) and an OAI21
# Y = !((A | B) & N1), gate columns in the order A B N1 B A:
#   PMOS  VDD -A- N1 -B- VDD -N1- Y -B- P4 -A- VDD    (one unbroken Activ)
#   NMOS  VSS -A- N2 -B- N1 | Y -N1- N3 -B- VSS -A- N3 (Activ broken once)
# Metal1 carries N1, Y and the pins; Metal2 joins the two A gates, the two B
# gates and the two N3 columns.

namespace eval ::celab::celab_shield_1 {
    variable sites 8            ;# width in sites (kit sg13g2_xnor2_1: 8)
    variable pins  {A B Y}      ;# signal pins in port order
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
    set gs $T(cont_gate_sp)
    set l  $T(gate_l)
    set me $T(m1_end_enc)
    set ms $T(m1_space)
    set pe $T(cont_poly_enc)
    set p  $T(pc_pad)
    set ny1 $T(ndiff_y1); set ny2 [expr {$ny1 + $T(nmos_w)}]
    set py2 $T(pdiff_y2); set py1 [expr {$py2 - $T(pmos_w)}]
    set half [expr {$T(via1) / 2.0}]

    #--- band between the rows: one row of poly contacts, vias on them
    set pcy  [expr {$ny2 + $T(cont_poly_act)}]          ;# poly contact bottom
    set vcy  [expr {$pcy + $c / 2.0}]                   ;# via centre on the pads
    set padb [expr {$vcy - $half - $T(via1_m1_enc)}]    ;# pad Metal1 bottom
    # pad Metal1 top: past the via endcap and tall enough for M1.d
    set padw [expr {$c + 2 * $me}]
    set padt [expr {max($vcy + $half + $T(via1_m1_enc), $padb + ceil($T(m1_area) / $padw / $T(grid)) * $T(grid))}]
    set nmt  [expr {$padb - $ms}]                       ;# short NMOS column Metal1 top
    set hy1  [expr {$padt + $ms}]                       ;# band strap (N1, Y) bottom
    set hy2  [expr {$hy1 + $T(m1_w)}]                   ;# band strap top
    set pvy1 [expr {$hy2 + $ms + $me}]                  ;# VDD PMOS contacts start

    #--- columns, left to right (x of the left edge)
    set ax1 $T(activ_x_margin)
    set d0  [expr {$ax1 + $e}]
    set g1  [expr {$d0 + $c + $gs}]                     ;# A (NAND)
    set d1  [expr {$g1 + $l + $gs}]                     ;# P: N1
    # B pad left of its gate, a poly space right of gate A
    set bpx [expr {$g1 + $l + $T(poly_space)}]
    set bcx [expr {$bpx + $pe}]
    set n1  [expr {$bcx + $c + $me + $ms}]              ;# N: N1 column, a Metal1 space past the B pad
    set g2  [expr {$n1 - $gs - $l}]                     ;# B (NAND)
    set n1a [expr {$n1 + $c + $e}]                      ;# NMOS NAND Activ right edge
    # N1 gate pad right of the N1 column, a poly space from gate B
    set npx [expr {$g2 + $l + $T(poly_space)}]
    set ncx [expr {$npx + $pe}]
    set yc  [expr {$ncx + $c + $me + $ms}]              ;# N: Y column, a Metal1 space past the N1 pad
    set ya  [expr {$yc - $e}]                           ;# NMOS OAI Activ left edge
    if {$ya - $n1a < $T(activ_space)} { error "celab_shield_1: Activ break below Act.b" }
    set g3  [expr {$yc + $c + $gs}]                     ;# N1 gate
    set d3  [expr {$g3 + $l + $gs}]                     ;# P: Y, N: N3
    set g4  [expr {$d3 + $c + $gs}]                     ;# B (OAI)
    set d4  [expr {$g4 + $l + $gs}]                     ;# P: P4 (no contact), N: VSS
    set g5  [expr {$d4 + $c + $gs}]                     ;# A (OAI)
    set d5  [expr {$g5 + $l + $gs}]                     ;# P: VDD, N: N3
    set ax2 [expr {$d5 + $c + $e}]
    if {$ax2 > $w - $T(activ_x_margin)} { error "celab_shield_1: does not fit in $sites sites" }
    # PMOS VDD contact in the wide Activ between gate B and the N1 gate
    set d2  [expr {($g2 + $l + $g3 - $c) / 2.0}]

    #--- Activ and gates
    rect ndiff $ax1 $ny1 $n1a $ny2
    rect ndiff $ya  $ny1 $ax2 $ny2
    rect pdiff $ax1 $py1 $ax2 $py2
    foreach g [list $g1 $g2] { gate nmos $g $l $ny1 $ny2 }
    foreach g [list $g3 $g4 $g5] { gate nmos $g $l $ny1 $ny2 }
    foreach g [list $g1 $g2 $g3 $g4 $g5] { gate pmos $g $l $py1 $py2 }
    foreach g [list $g1 $g2 $g3 $g4 $g5] { rect poly $g $ny2 [expr {$g + $l}] $py1 }

    #--- NMOS contacts
    set nc1 [expr {$ny1 + $e}]
    set nc2 [expr {$ny2 - $e}]
    set nsh [expr {$nmt - $me}]                         ;# top of a short column's contacts
    foreach x [list $d0 $d4] {                          ;# VSS
        dcont ndc $x $nc1 $nsh
        rect m1 $x $T(vss_y) [expr {$x + $c}] $nsh
    }
    foreach x [list $d3 $d5] { dcont ndc $x $nc1 $nsh } ;# N3
    dcont ndc $n1 $nc1 $nc2                             ;# N1
    dcont ndc $yc $nc1 $nc2                             ;# Y

    #--- PMOS contacts
    set pc2 [expr {$py2 - $e}]
    foreach x [list $d0 $d2 $d5] {                      ;# VDD
        dcont pdc $x $pvy1 $pc2
        rect m1 $x $pvy1 [expr {$x + $c}] $T(vdd_y)
    }
    dcont pdc $d1 [expr {$py1 + $e}] $pc2               ;# N1
    dcont pdc $d3 [expr {$py1 + $e}] $pc2               ;# Y

    #--- N1: PMOS d1 -> band strap -> NMOS column -> N1 gate pad
    rect m1 $d1 $hy1 [expr {$n1 + $c}] $hy2
    rect m1 $d1 $hy1 [expr {$d1 + $c}] $py2
    rect m1 $n1 $nc2 [expr {$n1 + $c}] $hy2
    rect poly $npx [expr {$pcy - $pe}] [expr {$g3 + $l}] [expr {$pcy + $c + $pe}]
    rect pc $ncx $pcy [expr {$ncx + $c}] [expr {$pcy + $c}]
    rect m1 $n1 $pcy [expr {$ncx + $c + $me}] [expr {$pcy + $c}]

    #--- Y: NMOS column -> band strap -> PMOS d3 (output pin on the PMOS side)
    rect m1 $yc $nc2 [expr {$yc + $c}] $hy2
    rect m1 $yc $hy1 [expr {$d3 + $c}] $hy2
    rect m1 $d3 $hy1 [expr {$d3 + $c}] [expr {$py2 - $e + $me}]

    #--- input pads: A and B on the NAND gates (pins), B and A on the OAI
    #    gates; each pad carries a Via1 for the Metal2 joins
    set apx [expr {$g1 + $l - $p}]                      ;# A pad ends at gate A's right edge
    set pads [list A $apx B $bpx - [expr {$g4 + $l - $p}] - $g5]
    set vx {}
    foreach {name px} $pads {
        rect poly $px [expr {$pcy - $pe}] [expr {$px + $p}] [expr {$pcy + $c + $pe}]
        set cx [expr {$px + $pe}]
        rect pc $cx $pcy [expr {$cx + $c}] [expr {$pcy + $c}]
        set x1 [expr {$cx - $me}]
        set x2 [expr {$cx + $c + $me}]
        if {$name ne "-"} {
            pin $name $x1 $padb $x2 $padt input
        } else {
            rect m1 $x1 $padb $x2 $padt
        }
        lappend vx [expr {$cx + $c / 2.0}]
    }
    lassign $vx va1 vb1 vb2 va2
    # B: Metal2 along the band between the B pads
    set mb [via1 $vb1 $vcy v h]
    via1 $vb2 $vcy v h
    rect m2 [lindex $mb 0] [lindex $mb 1] [expr {$vb2 + $half + $T(via1_m2_end)}] [lindex $mb 3]
    # A: Metal2 down from each A pad to a track over the NMOS row, below B's
    set m2h [expr {$T(m2_w) / 2.0}]
    set at2 [expr {[lindex $mb 1] - $T(m2_space)}]
    set at1 [expr {$at2 - $T(m2_w)}]
    foreach x [list $va1 $va2] {
        set ma [via1 $x $vcy v v]
        rect m2 [expr {$x - $m2h}] $at1 [expr {$x + $m2h}] [lindex $ma 3]
    }
    rect m2 [expr {$va1 - $m2h}] $at1 [expr {$va2 + $m2h}] $at2
    # N3: Metal2 below A's track, on vias at the bottom of the N3 columns
    set n3y [expr {$at1 - $T(m2_space) - max($T(m2_w) / 2.0, $half + $T(via1_m2_enc))}]
    set n3v {}
    foreach x [list $d3 $d5] {
        lappend n3v [via1 [expr {$x + $c / 2.0}] $n3y v h]
    }
    if {[lindex $n3v 0 3] + $T(m2_space) > $at1} { error "celab_shield_1: N3 and A Metal2 tracks too close" }
    rect m2 [lindex $n3v 0 0] [lindex $n3v 0 1] [lindex $n3v 1 2] [lindex $n3v 1 3]

    #--- output pin on the PMOS Y column
    # (height rounded so that the label at the pin centre lies on the grid)
    set ytop [expr {$hy1 + 2 * [um [expr {($py2 - $e + $me - $hy1) / 2.0}]]}]
    pin Y $d3 $hy1 [expr {$d3 + $c}] $ytop output
}

# ----------------------------------------------------------------------
# case made by tests/cases/make_cases.tcl from cells/celab_shield_1/celab_shield_1.tcl: two Metal1 shapes m1_space/2 apart in an extra site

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

    ::celab::util::rect m1 $x1 $T(ndiff_y1) $x2 $T(pin_y1)
    ::celab::util::rect m1 $x1 [expr {$T(pin_y1) + $T(m1_space) / 2.0}] $x2 $T(pdiff_y2)
}

