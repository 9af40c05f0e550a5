# tcl/celab/libviews.tcl -- whole-library netlist and model views (issue 13 item 5)
#
#   celab libviews ?dir?   write <dir>/celab13.cdl (every cells/<cell>/<cell>.cdl)
#                          and <dir>/celab13.v (every cells/<cell>/<cell>.v);
#                          default dir views/
#   celab libviews-check ?dir?   Icarus compiles <dir>/celab13.v with the kit's
#                          Verilog; netgen reads <dir>/celab13.cdl (kit setup)
#
# The files are the cells' own files, in cell-name order, each after a line
# naming it: nothing is edited, so a change in a cell changes the view.

namespace eval ::celab::libviews {}

#-----------------------------------------------------------------------
# sources: the cell files of one kind
#   ext    cdl | v
#   root   project root (default the running one)
# result: list of {cell path}; an error naming every cell without one
#-----------------------------------------------------------------------
proc ::celab::libviews::sources {ext {root ""}} {
    if {$root eq ""} { set root $::celab::main::root }
    set out {}; set miss {}
    foreach d [lsort [glob -nocomplain -type d [file join $root cells celab_*]]] {
        set c [file tail $d]
        set p [file join $d $c.$ext]
        if {[file exists $p]} { lappend out [list $c $p] } else { lappend miss $c }
    }
    if {[llength $miss]} { error "no .$ext for: [join $miss {, }]" }
    return $out
}

#-----------------------------------------------------------------------
# text: one library view assembled from the cell files
#   ext    cdl | v
#   root   project root (default the running one)
# result: file text
#-----------------------------------------------------------------------
proc ::celab::libviews::text {ext {root ""}} {
    set c [expr {$ext eq "v" ? "//" : "*"}]
    set t "$c celab13.$ext -- every lab cell's cells/<cell>/<cell>.$ext, in cell-name order\n"
    append t "$c written by `tclsh bin/celab libviews` (do not edit: edit the cell's file)\n"
    foreach s [sources $ext $root] {
        lassign $s cell p
        set f [open $p]; set x [read $f]; close $f
        append t "\n$c ---- cells/$cell/$cell.$ext\n" [string trimright $x \n] \n
    }
    return $t
}

#-----------------------------------------------------------------------
# write: celab13.cdl and celab13.v
#   dir    output folder
#   root   project root (default the running one)
# result: list of the files written
#-----------------------------------------------------------------------
proc ::celab::libviews::write {dir {root ""}} {
    file mkdir $dir
    set out {}
    foreach ext {cdl v} {
        set p [file join $dir celab13.$ext]
        set t [text $ext $root]
        set f [open $p w]; puts -nonewline $f $t; close $f
        lappend out $p
    }
    return $out
}

#-----------------------------------------------------------------------
# iverilog: Icarus compiles a library model file with the kit's Verilog
#   v      the library .v
#   dir    run folder
# result: dict ok 0|1 log <compiler output but its ifnone notes> modules <modules of the .v>
#-----------------------------------------------------------------------
proc ::celab::libviews::iverilog {v dir} {
    file mkdir $dir
    set kv [file join [::celab::main::pdk] libs.ref sg13g2_stdcell verilog]
    set st [catch {exec iverilog -g2005 -o [file join $dir celab13.vvp] $v \
                       [file join $kv sg13g2_stdcell.v] [file join $kv sg13g2_udp.v] 2>@1} log]
    set f [open $v]; set x [read $f]; close $f
    set mods [lsort [lmap {- m} [regexp -all -inline -line {^\s*module\s+(\w+)} $x] {set m}]]
    # Icarus's "sorry: ifnone with an edge-sensitive path" (the kit's own
    # specify style, also printed for the kit's file) is a note, not an error
    set other [lsearch -all -inline -not -regexp [split $log \n] {sorry: ifnone with an edge-sensitive path|^\s*$}]
    return [dict create ok [expr {!$st && [file exists [file join $dir celab13.vvp]]}] log [join $other \n] modules $mods]
}

#-----------------------------------------------------------------------
# netgen_read: netgen (kit setup) reads a library CDL
#   cdl    the library .cdl
#   dir    run folder
# result: dict ok 0|1 cells <subcircuits netgen found> log <netgen output>
#         complaints <other lines printed> (ok: none, and a subcircuit read)
#-----------------------------------------------------------------------
proc ::celab::libviews::netgen_read {cdl dir} {
    file mkdir $dir
    set s [file join $dir read.tcl]
    set f [open $s w]
    puts $f "set n \[readnet spice [list [file normalize $cdl]]\]"
    puts $f "puts \"CELLS \[cells list \$n\]\""
    close $f
    catch {exec netgen -batch source $s 2>@1} log
    set cells {}
    regexp -line {^CELLS (.*)$} $log -> cells
    set cells [lsort [lsearch -all -inline -not $cells [file normalize $cdl]]]
    # a clean read prints nothing but netgen's banner and start-up notes
    # ("use fully-qualified name"); every other line is a complaint (such as
    # "Missing .ENDS statement", "Not enough ports", "Badly formed line")
    set bad [lsearch -all -inline -not -regexp [split $log \n] {^Netgen \S+ compiled|^Warning: netgen command '\w+' use fully-qualified name|^CELLS |^\s*$}]
    return [dict create ok [expr {![llength $bad] && [llength $cells]}] cells $cells log $log complaints $bad]
}

proc ::celab::cmd::libviews {args} {
    set dir [expr {[llength $args] ? [lindex $args 0] : [file join $::celab::main::root views]}]
    puts "wrote [join [::celab::libviews::write $dir] { }]"
    return 0
}

proc ::celab::cmd::libviews-check {args} {
    set dir [expr {[llength $args] ? [lindex $args 0] : [file join $::celab::main::root views]}]
    set run [file join $::celab::main::root build libviews]
    set v [::celab::libviews::iverilog [file join $dir celab13.v] $run]
    puts "IVERILOG [expr {[dict get $v ok] ? "ok" : "FAIL"}] [llength [dict get $v modules]] modules [string trim [dict get $v log]]"
    set n [::celab::libviews::netgen_read [file join $dir celab13.cdl] $run]
    puts "NETGEN [expr {[dict get $n ok] ? "ok" : "FAIL"}] [llength [dict get $n cells]] subcircuits [join [dict get $n complaints] {; }]"
    return [expr {!([dict get $v ok] && [dict get $n ok])}]
}
