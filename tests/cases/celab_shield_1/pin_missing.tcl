# celab_shield_1 -- shield compare: Y = A XNOR B.
# A is the driven shield wire, B the wire returned from the far end of the
# shield; Y stays 1 while both agree and falls to 0 when the shield is cut or
# forced.  Ten transistors: a NAND2 (A, B -> N1) and an OAI21
# Y = !((A | B) & N1), gate columns in the order A B N1 B A:
#   PMOS  VDD -A- N1 -B- VDD -N1- Y -B- P4 -A- VDD    (one unbroken Activ)
#   NMOS  VSS -A- N2 -B- N1 | Y -N1- N3 -B- VSS -A- N3 (Activ broken once)
# The ten transistors are the kit's device generators: NAND and OAI each one
# sg13_lv_nmos and one sg13_lv_pmos gencell (nf=2 / nf=3, separate gates), so
# N2 and P4 carry contacts too. Metal1 carries N1, Y and the pins; Metal2
# joins the two A gates, the two B gates and the two N3 columns.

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
    set hy1  [expr {$padt + $ms}]                       ;# band strap (N1, Y) bottom
    set hy2  [expr {$hy1 + $T(m1_w)}]                   ;# band strap top

    #--- columns, left to right (x of the left edge); each group of gates
    #    is one generator device, whose fingers are contact-gate-contact
    #    at a fixed pitch
    set pitch [expr {$c + 2 * $gs + $l}]
    set ax1 $T(activ_x_margin)
    set d0  [expr {$ax1 + $e}]                          ;# P: VDD, N: VSS
    set g1  [expr {$d0 + $c + $gs}]                     ;# A (NAND)
    set d1  [expr {$d0 + $pitch}]                       ;# P: N1, N: N2
    set g2  [expr {$g1 + $pitch}]                       ;# B (NAND)
    set n1  [expr {$d1 + $pitch}]                       ;# P: VDD, N: N1
    set n1a [expr {$n1 + $c + $e}]                      ;# NAND Activ right edge
    # B pad left of its gate, a poly space right of gate A; its Metal1 runs
    # from a space past the A pad to a space before the N1 column
    set bpx [expr {$g1 + $l + $T(poly_space)}]
    set bcx [expr {$bpx + $pe}]
    # N1 gate pad right of the N1 column, a poly space from gate B
    set npx [expr {$g2 + $l + $T(poly_space)}]
    set ncx [expr {$npx + $pe}]
    set yc  [expr {$ncx + $c + $me + $ms}]              ;# P: VDD, N: Y (OAI left column)
    set ya  [expr {$yc - $e}]                           ;# OAI Activ left edge
    if {$ya - $n1a < $T(activ_space)} { error "celab_shield_1: Activ break below Act.b" }
    set g3  [expr {$yc + $c + $gs}]                     ;# N1 gate
    set d3  [expr {$yc + $pitch}]                       ;# P: Y, N: N3
    set g4  [expr {$g3 + $pitch}]                       ;# B (OAI)
    set d4  [expr {$d3 + $pitch}]                       ;# P: P4, N: VSS
    set g5  [expr {$g4 + $pitch}]                       ;# A (OAI)
    set d5  [expr {$d4 + $pitch}]                       ;# P: VDD, N: N3
    set ax2 [expr {$d5 + $c + $e}]
    if {$ax2 > $w - $T(activ_x_margin)} { error "celab_shield_1: does not fit in $sites sites" }

    #--- the devices: NAND (A, B) and OAI (N1, B, A), each an NMOS and a
    #    PMOS gencell; contacts two cuts tall, centred (diffcov), so that
    #    the pads and straps of the band clear them
    set dev [list l $l conn_gates 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0]
    set ncov [expr {100.0 * $T(cont_2cut_h) / ($T(nmos_w) - 2 * $e)}]
    set pcov [expr {100.0 * $T(cont_2cut_h) / ($T(pmos_w) - 2 * $e)}]
    foreach {name nf x} [list A 2 $ax1 O 3 $ya] {
        magic::gencell sg13g2::sg13_lv_nmos MN$name w $T(nmos_w) nf $nf {*}$dev diffcov $ncov
        place MN$name $x $ny1
        magic::gencell sg13g2::sg13_lv_pmos MP$name w $T(pmos_w) nf $nf {*}$dev diffcov $pcov
        place MP$name $x $py1
    }
    foreach g [list $g1 $g2 $g3 $g4 $g5] { rect poly $g $ny2 [expr {$g + $l}] $py1 }
    # the generator's contact spans
    set ncb [um [expr {($ny1 + $ny2 - $T(cont_2cut_h)) / 2.0}]]
    set nct [expr {$ncb + $T(cont_2cut_h)}]
    set pcb [um [expr {($py1 + $py2 - $T(cont_2cut_h)) / 2.0}]]
    set pct [expr {$pcb + $T(cont_2cut_h)}]
    if {$nct + $ms > $padb + $T(grid) / 2.0} { error "celab_shield_1: NMOS contacts reach the pad row" }
    if {$hy2 + $ms > $pcb + $T(grid) / 2.0} { error "celab_shield_1: PMOS contacts reach the band strap" }

    #--- NMOS: VSS columns to the rail
    foreach x [list $d0 $d4] { rect m1 $x $T(vss_y) [expr {$x + $c}] $nct }
    #--- PMOS: VDD columns to the rail
    foreach x [list $d0 $n1 $yc $d5] { rect m1 $x $pcb [expr {$x + $c}] $T(vdd_y) }

    #--- N1: PMOS d1 -> band strap -> NMOS column -> N1 gate pad
    rect m1 $d1 $hy1 [expr {$n1 + $c}] $hy2
    rect m1 $d1 $hy1 [expr {$d1 + $c}] $pct
    rect m1 $n1 $ncb [expr {$n1 + $c}] $hy2
    rect poly $npx [expr {$pcy - $pe}] [expr {$g3 + $l}] [expr {$pcy + $c + $pe}]
    rect pc $ncx $pcy [expr {$ncx + $c}] [expr {$pcy + $c}]
    rect m1 $n1 $pcy [expr {$ncx + $c + $me}] [expr {$pcy + $c}]

    #--- Y: NMOS column -> band strap -> PMOS d3 (output pin on the PMOS side)
    rect m1 $yc $ncb [expr {$yc + $c}] $hy2
    rect m1 $yc $hy1 [expr {$d3 + $c}] $hy2
    rect m1 $d3 $hy1 [expr {$d3 + $c}] $pct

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
        if {$name eq "B"} {                             ;# between the A pad and the N1 column
            set x1 [expr {$apx + $pe + $c + $me + $ms}]
            set x2 [expr {$n1 - $ms}]
            if {$x1 > $cx || $x2 < $cx + $c || ($x2 - $x1) * ($padt - $padb) < $T(m1_area)} { error "celab_shield_1: no room for the B pad" }
        }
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
    set ytop [expr {$hy1 + 2 * [um [expr {($pct - $hy1) / 2.0}]]}]
    pin Y [expr {$d3 - $me}] $hy1 [expr {$d3 + $c + $me}] $ytop output
}

# ----------------------------------------------------------------------
# case made by tests/cases/make_cases.tcl from cells/celab_shield_1/celab_shield_1.tcl: pin A drawn without its label

rename ::celab::util::pin ::celab::case::pin_ref
proc ::celab::util::pin {name x1 y1 x2 y2 {dir input}} {
    if {$name eq "A"} {
        ::celab::util::rect m1 $x1 $y1 $x2 $y2
        return
    }
    ::celab::case::pin_ref $name $x1 $y1 $x2 $y2 $dir
}

