# tcl/celab/util.tcl -- layout helpers run inside Magic 8.3 (ihp-sg13g2 tech)
#
# Every dimension comes from tech/celab.tcl (array celab::T).  Coordinates are
# microns; Magic is put in "units microns" by celab::util::begin.

package provide celab::util 1.0

namespace eval ::celab::util {
    variable cell ""        ;# cell being drawn
    variable width 0        ;# its width in um
    variable pins {}        ;# pin names in port order
    variable tpl lv         ;# row template of the cell: lv (1.2 V) or hv (3.3 V)
    namespace export rect sites um pin gate dcont pcont wire place
}

#-----------------------------------------------------------------------
# template_of: the row template a cell is drawn on
#   name   cell name
# result: hv when T(hv_cells) lists it (3.3 V thick-oxide rows), else lv
#-----------------------------------------------------------------------
proc ::celab::util::template_of {name} {
    upvar #0 ::celab::T T
    if {[info exists T(hv_cells)] && $name in $T(hv_cells)} { return hv }
    return lv
}

#-----------------------------------------------------------------------
# tv: a value of the current cell's row template
#   key   template name as in tech/celab.tcl (row_h, nwell_y1, ...)
# result: T(hv_<key>) on the hv template when it exists, else T(<key>)
#-----------------------------------------------------------------------
proc ::celab::util::tv {key} {
    variable tpl
    upvar #0 ::celab::T T
    if {$tpl eq "hv" && [info exists T(hv_$key)]} { return $T(hv_$key) }
    return $T($key)
}

#-----------------------------------------------------------------------
# um: round a value to the manufacturing grid
#   v   value in um
# result: the value on T(grid), as a number
#-----------------------------------------------------------------------
proc ::celab::util::um {v} {
    set g $::celab::T(grid)
    return [expr {round($v / $g) * $g}]
}

#-----------------------------------------------------------------------
# rect: paint a Magic layer over a box
#   layer   Magic type (m1, ndiff, pdiff, nmos, pmos, poly, pc, ndc, ...)
#   x1..y2  box corners in um
# result: none
#-----------------------------------------------------------------------
proc ::celab::util::rect {layer x1 y1 x2 y2} {
    set c [list [um $x1] [um $y1] [um $x2] [um $y2]]
    box values {*}[lmap v $c {format %.3fum $v}]
    paint $layer
}

#-----------------------------------------------------------------------
# sites: width of n sites
#   n   number of CoreSite columns
# result: width in um
#-----------------------------------------------------------------------
proc ::celab::util::sites {n} {
    return [um [expr {$n * [tv site_w]}]]
}

#-----------------------------------------------------------------------
# begin: open a new cell and draw the template: rails, NWell, ties
#   name    cell name (a cell of T(hv_cells) gets the 3.3 V template: its
#           row height, site, wells and thick-oxide ties, see template_of)
#   nsites  width in sites
#   ties    1 = tie strips under both rails as the kit's cells do, 0 = none
# result: cell width in um
#-----------------------------------------------------------------------
proc ::celab::util::begin {name nsites {ties 1}} {
    variable cell $name
    variable tpl [template_of $name]
    variable width [sites $nsites]
    variable pins {}
    upvar #0 ::celab::T T
    units microns
    snap internal
    load $name -silent
    select top cell
    erase *
    set w $width
    set hw [expr {[tv rail_w] / 2.0}]
    rect m1 0 [expr {[tv vss_y] - $hw}] $w [expr {[tv vss_y] + $hw}]
    rect m1 0 [expr {[tv vdd_y] - $hw}] $w [expr {[tv vdd_y] + $hw}]
    rect nwell -[tv nwell_x_ext] [tv nwell_y1] [expr {$w + [tv nwell_x_ext]}] [tv nwell_y2]
    if {$ties} {
        # on the hv template these ties lie inside the ThickGateOx strip
        # that finish adds, so the kit's rules for ties inside ThickGateOx
        # apply (NW.e1, NW.f1): the T(hv_*) values keep them
        rect psd 0 [tv ptap_y1] $w [tv ptap_y2]
        rect nsd 0 [tv ntap_y1] $w [tv ntap_y2]
        tie_contacts psc [expr {([tv ptap_y1] + [tv ptap_y2] - [tv cont]) / 2.0}]
        tie_contacts nsc [expr {([tv ntap_y1] + [tv ntap_y2] - [tv cont]) / 2.0}]
    }
    return $w
}

#-----------------------------------------------------------------------
# tie_contacts: one tie contact per site along a rail, kit positions
#   type  psc (substrate tie) or nsc (NWell tie)
#   y     contact bottom in um
# result: none
#-----------------------------------------------------------------------
proc ::celab::util::tie_contacts {type y} {
    variable width
    upvar #0 ::celab::T T
    for {set x [tv tie_cont_x0]} {$x + [tv cont] <= $width} {set x [expr {$x + [tv tie_cont_pitch]}]} {
        rect $type $x $y [expr {$x + [tv cont]}] [expr {$y + [tv cont]}]
    }
}

#-----------------------------------------------------------------------
# pin: a Metal1 pin pad with its label and port
#   name   port name (kit names: A, B, Y, X, CLK, D, Q, Q_N, RESET_B, ...)
#   x1..y2 pad in um (Metal1 is painted there)
#   dir    input | output | inout
# result: none
#-----------------------------------------------------------------------
proc ::celab::util::pin {name x1 y1 x2 y2 {dir input}} {
    variable pins
    rect m1 $x1 $y1 $x2 $y2
    # the label's text goes to the centre of its box and its 8/2 pin shape
    # is that box: a pad an odd number of grid steps wide or high would put
    # the text half a step off the grid (the template check fails it), so
    # the box is then one step narrower (lower) than the pad, inside it
    set g $::celab::T(grid)
    set c {}
    foreach {a b} [list $x1 $x2 $y1 $y2] {
        set ia [expr {round($a / $g)}]
        set ib [expr {round($b / $g)}]
        if {($ib - $ia) % 2} { incr ib -1 }
        lappend c [format %.3fum [expr {$ia * $g}]] [format %.3fum [expr {$ib * $g}]]
    }
    box values [lindex $c 0] [lindex $c 2] [lindex $c 1] [lindex $c 3]
    label $name c m1
    port make
    port class $dir
    port use signal
    lappend pins $name
}

#-----------------------------------------------------------------------
# power_pins: VDD and VSS labels on the rails
# result: none
#-----------------------------------------------------------------------
proc ::celab::util::power_pins {} {
    variable width
    upvar #0 ::celab::T T
    set hw [expr {[tv rail_w] / 2.0}]
    foreach {n y use} [list VDD [tv vdd_y] power VSS [tv vss_y] ground] {
        box values 0um [format %.3fum [expr {$y - $hw}]] [format %.3fum $width] [format %.3fum [expr {$y + $hw}]]
        label $n c m1
        port make
        port class inout
        port use $use
    }
}

#-----------------------------------------------------------------------
# finish: fix the boundary, write .mag and .gds
#   magdir  folder for the .mag
#   gdsdir  folder for the .gds
#   psd_p   1 = pSD strip over the PMOS area as the kit's cells, 0 = tie strip only
# result: path of the GDS written
#-----------------------------------------------------------------------
proc ::celab::util::finish {magdir gdsdir {psd_p 1}} {
    variable cell
    variable tpl
    variable width
    upvar #0 ::celab::T T
    power_pins
    flat_devices
    # FIXED_BBOX is stored in internal units (a value in microns would be
    # read back as internal units when the .mag is loaded again)
    box values 0um 0um [format %.3fum $width] [format %.3fum [tv row_h]]
    units internal
    property FIXED_BBOX [box values]
    units microns
    # pSD as the kit's strips (pSD.b across abutment), saved in the .mag too
    set x1 -[tv psd_x_ext]
    set x2 [expr {$width + [tv psd_x_ext]}]
    set hints "$x1 [tv psd_tie_y1] $x2 [tv psd_tie_y2]"
    if {$psd_p} { append hints " $x1 [tv psd_p_y1] $x2 [tv psd_p_y2]" }
    property MASKHINTS_PSD {*}$hints   ;# separate values, in microns: one string is stored empty
    if {$tpl eq "hv"} {
        # 3.3 V template: one ThickGateOx strip over the whole row, past the
        # cell edges so that abutted cells share it (TGO.a, TGO.e)
        property MASKHINTS_THKOX -[tv tgo_x_ext] [tv tgo_y1] [expr {$width + [tv tgo_x_ext]}] [tv tgo_y2]
    }
    file mkdir $magdir $gdsdir
    gds write [file join $gdsdir $cell.gds]
    # save after gds write: saving under a path renames the cell to that path
    save [file join $magdir $cell]
    return [file join $gdsdir $cell.gds]
}

#-----------------------------------------------------------------------
# gate: a transistor gate over diffusion with its GatPoly end caps
#   type   nmos | pmos
#   x      gate left edge in um
#   l      gate length in um
#   y1 y2  diffusion bottom and top (the device width is y2 - y1)
# result: none (diffusion on both sides is drawn by the caller)
#-----------------------------------------------------------------------
proc ::celab::util::gate {type x l y1 y2} {
    upvar #0 ::celab::T T
    set x2 [expr {$x + $l}]
    rect $type $x $y1 $x2 $y2
    rect poly $x [expr {$y1 - $T(poly_endcap)}] $x2 $y1
    rect poly $x $y2 $x2 [expr {$y2 + $T(poly_endcap)}]
}

#-----------------------------------------------------------------------
# dcont: a column of diffusion contacts with its Metal1
#   type   ndc | pdc | psc | nsc
#   x      contact column left edge in um (column is T(cont) wide)
#   y1 y2  contact span in um (Magic places the cuts inside)
# result: none; Metal1 covers the span plus the end enclosure (M1.c1)
#-----------------------------------------------------------------------
proc ::celab::util::dcont {type x y1 y2} {
    upvar #0 ::celab::T T
    set x2 [expr {$x + $T(cont)}]
    rect $type $x $y1 $x2 $y2
    rect m1 $x [expr {$y1 - $T(m1_end_enc)}] $x2 [expr {$y2 + $T(m1_end_enc)}]
}

#-----------------------------------------------------------------------
# pcont: a GatPoly contact pad with its Metal1 landing
#   x y    pad lower-left corner in um (pad is T(pc_pad) square)
# result: list {x1 y1 x2 y2} of the Metal1 landing in um
#-----------------------------------------------------------------------
proc ::celab::util::pcont {x y} {
    upvar #0 ::celab::T T
    set p $T(pc_pad)
    rect poly $x $y [expr {$x + $p}] [expr {$y + $p}]
    set cx [expr {$x + $T(cont_poly_enc)}]
    set cy [expr {$y + $T(cont_poly_enc)}]
    rect pc $cx $cy [expr {$cx + $T(cont)}] [expr {$cy + $T(cont)}]
    set m [list [expr {$cx - $T(m1_end_enc)}] $cy [expr {$cx + $T(cont) + $T(m1_end_enc)}] [expr {$cy + $T(cont)}]]
    rect m1 {*}$m
    return $m
}

#-----------------------------------------------------------------------
# wire: a Metal1 wire between two points, horizontal or vertical
#   x1 y1 x2 y2   centre-line end points in um
#   w             width in um (default T(m1_w))
# result: none; the ends are extended by half the width
#-----------------------------------------------------------------------
proc ::celab::util::wire {x1 y1 x2 y2 {w ""}} {
    upvar #0 ::celab::T T
    if {$w eq ""} { set w $T(m1_w) }
    set h [expr {$w / 2.0}]
    rect m1 [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
            [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
}

#-----------------------------------------------------------------------
# via1: one Via1 cut with its Metal1 and Metal2 landings
#   cx cy   cut centre in um
#   m1dir   h | v: direction of the Metal1 endcaps (V1.c1 0.05 on those two
#           ends, V1.c 0.01 on the other two)
#   m2dir   h | v: direction of the Metal2 endcaps (Mn.c1 0.05 / Mn.c 0.005)
# result: list {x1 y1 x2 y2} of the Metal2 landing in um (the caller draws
#         Metal2 wires from it at least T(m2_w) wide)
#-----------------------------------------------------------------------
proc ::celab::util::via1 {cx cy {m1dir v} {m2dir h}} {
    upvar #0 ::celab::T T
    set h  [expr {$T(via1) / 2.0}]
    set hb [expr {$h + $T(via1_border)}]
    rect via1 [expr {$cx - $hb}] [expr {$cy - $hb}] [expr {$cx + $hb}] [expr {$cy + $hb}]
    set s [expr {$h + $T(via1_m1_side)}]
    set e [expr {$h + $T(via1_m1_enc)}]
    if {$m1dir eq "v"} { set mx $s; set my $e } else { set mx $e; set my $s }
    rect m1 [expr {$cx - $mx}] [expr {$cy - $my}] [expr {$cx + $mx}] [expr {$cy + $my}]
    set s2 [expr {max($h + $T(via1_m2_enc), $T(m2_w) / 2.0)}]
    set e2 [expr {$h + $T(via1_m2_end)}]
    if {$m2dir eq "v"} { set mx $s2; set my $e2 } else { set mx $e2; set my $s2 }
    set m [list [expr {$cx - $mx}] [expr {$cy - $my}] [expr {$cx + $mx}] [expr {$cy + $my}]]
    rect m2 {*}$m
    return $m
}
namespace eval ::celab::util { namespace export via1 }

#-----------------------------------------------------------------------
# place: move a device placed by magic::gencell (1.2 V or thick-oxide) so that its Activ (its
#        diffusion) has its lower-left corner at x y, optionally mirrored
#   inst    instance name given to magic::gencell
#   x y     wanted Activ lower-left corner in um
#   orient  N (as generated), FN (mirrored left-right), FS (upside down)
# result: list {x1 y1 x2 y2} of the device's Activ in um
#-----------------------------------------------------------------------
proc ::celab::util::place {inst x y {orient N}} {
    select cell $inst
    switch -- $orient {
        N  {}
        FN { sideways }
        FS { upsidedown }
        default { error "place $inst: orient \"$orient\" is not N, FN or FS" }
    }
    select cell $inst
    lassign [box values] bx1 by1 bx2 by2
    # the device's Activ and outline in its own coordinates
    magic::pushstack [instance list celldef $inst]
    select top cell
    lassign [box values] cx1 cy1 cx2 cy2
    select area ndiff,ndc,nmos,pdiff,pdc,pmos,psd,psc,nsd,nsc,hvndiff,hvndc,hvnfet,hvpdiff,hvpdc,hvpfet,hvpsd,hvpsc,hvnsd,hvnsc
    lassign [select bbox] ax1 ay1 ax2 ay2
    select clear
    magic::popstack
    set dx [expr {$orient eq "FN" ? $cx2 - $ax2 : $ax1 - $cx1}]
    set dy [expr {$orient eq "FS" ? $cy2 - $ay2 : $ay1 - $cy1}]
    select cell $inst
    set x [um $x]; set y [um $y]
    move to [format %.3fum [expr {$x - $dx}]] [format %.3fum [expr {$y - $dy}]]
    select clear
    return [list $x $y [expr {$x + $ax2 - $ax1}] [expr {$y + $ay2 - $ay1}]]
}

#-----------------------------------------------------------------------
# flat_devices: flatten every subcell of the open cell (the kit's device
#       generator cells placed by magic::gencell) into it, so that the GDS,
#       the .mag and every check see one flat cell as before
# result: number of subcells flattened
#-----------------------------------------------------------------------
proc ::celab::util::flat_devices {} {
    variable cell
    set n 0
    foreach inst [cellname list childinst $cell] {
        flatten -doinplace $inst
        incr n
    }
    select clear
    return $n
}
