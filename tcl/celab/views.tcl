# tcl/celab/views.tcl -- whole-library views: views/celab13.lef
#
#   celab lef ?out?        write the LEF of every built cell (default views/celab13.lef)

namespace eval ::celab::views {}

#-----------------------------------------------------------------------
# cell_info: what a cell's generator and reference schematic declare
#   cell   cell name
# result: dict sites <n> class <LEF class> pins {name dir ...} (PININFO order)
#         antennadiff {pin ...} (the generator's `variable antennadiff`: pins
#         that must carry ANTENNADIFFAREA: lef_macro fails when checks/antenna.py
#         finds no diffusion on them)
#-----------------------------------------------------------------------
proc ::celab::views::cell_info {cell} {
    set root $::celab::main::root
    if {![info exists ::celab::T(site_w)]} { source [file join $root tech celab.tcl] }
    namespace eval ::celab::$cell {}
    source [file join $root cells $cell $cell.tcl]
    set class CORE
    if {[info exists ::celab::${cell}::lefclass]} { set class [set ::celab::${cell}::lefclass] }
    set f [open [file join $root cells $cell $cell.cdl]]; set cdl [read $f]; close $f
    set pins {}
    if {[regexp -line {^\*\.PININFO\s+(.*)$} $cdl -> info]} {
        foreach p $info {
            lassign [split $p :] n d
            lappend pins $n [dict get {I INPUT O OUTPUT B INOUT} $d]
        }
    }
    set adiff {}
    if {[info exists ::celab::${cell}::antennadiff]} { set adiff [set ::celab::${cell}::antennadiff] }
    return [dict create sites [set ::celab::${cell}::sites] class $class pins $pins antennadiff $adiff]
}

#-----------------------------------------------------------------------
# lef_macro: the LEF MACRO text of one built cell
#   cell   cell name (build/gds/<cell>.gds must exist)
# result: text from "MACRO" to "END <cell>"
#-----------------------------------------------------------------------
proc ::celab::views::lef_macro {cell} {
    set root $::celab::main::root
    set gds [file join $root build gds $cell.gds]
    set shapes [exec $::env(PYTHON_EXE) [file join $root checks gds_shapes.py] $gds $cell]
    set info [cell_info $cell]
    # antenna areas of each pin's net (checks/antenna.py)
    set ant [dict create]
    foreach line [split [exec $::env(PYTHON_EXE) [file join $root checks antenna.py] $gds $cell] \n] {
        if {[lindex $line 0] eq "ANT"} { dict set ant [lindex $line 1] [dict create gate [lindex $line 3] diff [lindex $line 5]] }
    }
    set pinrects [dict create]
    set obs {}
    foreach line [split $shapes \n] {
        switch -- [lindex $line 0] {
            SIZE { lassign [lrange $line 1 2] w h }
            PIN  { dict lappend pinrects [lindex $line 1] [lrange $line 2 end] }
            OBS  { lappend obs [lrange $line 1 end] }
        }
    }
    set t "MACRO $cell\n  CLASS [dict get $info class] ;\n  ORIGIN 0 0 ;\n  FOREIGN $cell 0 0 ;\n"
    set site [expr {[::celab::sim::hv $cell] ? $::celab::T(hv_site_name) : "CoreSite"}]
    append t "  SIZE [fmt $w] BY [fmt $h] ;\n  SYMMETRY X Y ;\n  SITE $site ;\n"
    foreach {pin dir} [dict get $info pins] {
        if {![dict exists $pinrects $pin]} { error "$cell: pin $pin has no Metal1 shape under its label" }
        append t "  PIN $pin\n    DIRECTION $dir ;\n"
        if {$pin in {VDD VSS}} {
            append t "    USE [expr {$pin eq "VDD" ? "POWER" : "GROUND"}] ;\n    SHAPE ABUTMENT ;\n"
        } else {
            append t "    USE SIGNAL ;\n"
            # kit style: the gate area an input drives, the diffusion an output
            # (or a diode on an input, celab_antenna_1) touches (checks/antenna.py)
            if {[dict exists $ant $pin]} {
                set g [dict get $ant $pin gate]; set df [dict get $ant $pin diff]
                if {$pin in [dict get $info antennadiff] && $df <= 0} { error "$cell: pin $pin is declared antennadiff but no diffusion is joined to it" }
                if {$dir eq "INPUT" && $g > 0} { append t "    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA [fmt $g 4] LAYER Metal1 ;\n" }
                if {$df > 0} { append t "    ANTENNADIFFAREA [fmt $df 4] LAYER Metal1 ;\n" }
            } elseif {$pin in [dict get $info antennadiff]} {
                error "$cell: pin $pin is declared antennadiff but checks/antenna.py found no net under its label"
            }
        }
        append t "    PORT\n"
        set last ""
        foreach r [lsort -index 0 [dict get $pinrects $pin]] {
            if {[lindex $r 0] ne $last} { set last [lindex $r 0]; append t "      LAYER $last ;\n" }
            append t "        RECT [join [lmap v [lrange $r 1 4] {fmt $v}]] ;\n"
        }
        append t "    END\n  END $pin\n"
    }
    if {[llength $obs]} {
        append t "  OBS\n"
        set last ""
        foreach r [lsort -index 0 $obs] {
            if {[lindex $r 0] ne $last} { set last [lindex $r 0]; append t "    LAYER $last ;\n" }
            append t "      RECT [join [lmap v [lrange $r 1 4] {fmt $v}]] ;\n"
        }
        append t "  END\n"
    }
    append t "END $cell\n"
    return $t
}

#-----------------------------------------------------------------------
# fmt: a LEF number: microns (or um2), trailing zeros dropped
#   v   value;  d  decimals (3 for coordinates, 4 for areas as the kit)
# result: text
#-----------------------------------------------------------------------
proc ::celab::views::fmt {v {d 3}} {
    set s [format %.${d}f $v]
    regsub {\.?0+$} $s "" s
    if {$s eq "-0" || $s eq ""} { set s 0 }
    return $s
}

#-----------------------------------------------------------------------
# hv_site: the LEF SITE of the 3.3 V rows (tech/celab.tcl hv_site_name,
#       hv_site_w, hv_row_h; CLASS and SYMMETRY as the kit's CoreSite)
# result: text from "SITE" to "END <site>" and a blank line
#-----------------------------------------------------------------------
proc ::celab::views::hv_site {} {
    upvar #0 ::celab::T T
    set n $T(hv_site_name)
    return "SITE $n\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE [fmt $T(hv_site_w)] BY [fmt $T(hv_row_h)] ;\nEND $n\n\n"
}

#-----------------------------------------------------------------------
# lef: the library LEF of every built cell
#   out    output file
# result: out
#-----------------------------------------------------------------------
proc ::celab::views::lef {out} {
    set t "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
    append t "# celab13 lab cells, written by bin/celab lef from build/gds (do not edit)\n\n"
    set hv [lmap c [::celab::main::cells] {expr {[::celab::sim::hv $c] ? $c : [continue]}}]
    if {[llength $hv]} {
        # the 3.3 V cells' own row (CoreSite, the 1.2 V row, is the kit's)
        append t [hv_site]
    }
    foreach cell [::celab::main::cells] {
        set need [list [file join $::celab::main::root build gds $cell.gds] \
                      [file join $::celab::main::root cells $cell $cell.cdl]]
        set missing [lmap p $need {expr {[file exists $p] ? [continue] : $p}}]
        if {[llength $missing]} { error "$cell: missing [join $missing {, }] (build the cell first)" }
        append t [lef_macro $cell] \n
    }
    append t "END LIBRARY\n"
    file mkdir [file dirname $out]
    set f [open $out w]; puts -nonewline $f $t; close $f
    return $out
}

proc ::celab::cmd::lef {args} {
    set out [expr {[llength $args] ? [lindex $args 0] : [file join $::celab::main::root views celab13.lef]}]
    puts "wrote [::celab::views::lef $out]"
    return 0
}
