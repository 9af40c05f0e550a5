# tcl/celab/checks.tcl -- lab-0 checks as bin/celab subcommands
#
#   celab check <cell>...   template check (checks/template_check.py) on build/gds/<cell>.gds
#   celab abut              abutment array with kit cells + kit DRC (checks/abut.py)
#   celab tapreach          tap reach sweep with the kit DRC (checks/tap_reach.py)
#   celab png <cell>...     build/png/<cell>.png (checks/png.py, klayout -zz)
#   celab lab0doc           docs/lab0.md from tech/celab.tcl (checks/lab0_doc.py)

namespace eval ::celab::cmd {}
namespace eval ::celab::checks {}

#-----------------------------------------------------------------------
# template: run checks/template_check.py on a GDS
#   gds   layout file
#   top   top cell
# result: dict ok 0|1 sites <n> out <full output> fails <list of FAIL lines>
#-----------------------------------------------------------------------
proc ::celab::checks::template {gds top} {
    set py [file join $::celab::main::root checks template_check.py]
    set st [catch {exec $::env(PYTHON_EXE) $py $gds $top 2>@1} out]
    set sites 0
    regexp -line {^TEMPLATE \S+ \S+ sites=(\d+)} $out -> sites
    set ok [expr {!$st && [regexp -line {^TEMPLATE \S+ pass } "$out "]}]
    set fails [regexp -all -inline -line {^FAIL .*$} $out]
    return [dict create ok $ok sites $sites out $out fails $fails]
}

#-----------------------------------------------------------------------
# cmd::check: template check of built cells
#   args  cell names (default: every cell)
# result: empty when every cell passes, an error (exit status 1) naming the
#         failing cells otherwise; prints the check output and saves
#         "CHECK <cell> <sites> pass|fail" (build/result/<cell>.check)
# note: main.tcl's dispatcher runs the command inside catch, where "return 0"
#       becomes a TCL_RETURN code and exits 1; so success returns "" here.
#-----------------------------------------------------------------------
proc ::celab::cmd::check {args} {
    set root $::celab::main::root
    if {![llength $args]} { set args [::celab::main::cells] }
    set bad {}
    foreach cell $args {
        set gds [file join $root build gds $cell.gds]
        if {![file exists $gds]} { error "no $gds: run celab build $cell" }
        set r [::celab::checks::template $gds $cell]
        set res [expr {[dict get $r ok] ? "pass" : "fail"}]
        set line "CHECK $cell [dict get $r sites] $res"
        ::celab::main::save_result $cell check $line
        puts [dict get $r out]
        puts $line
        if {![dict get $r ok]} { lappend bad $cell }
    }
    if {[llength $bad]} { error "template check failed: [join $bad {, }]" }
    return
}

#-----------------------------------------------------------------------
# cmd::spacing-drc: the spacing damage of a cell, then the kit DRC on it
#   cell  lab cell (build/gds/<cell>.gds)
#   out   damaged GDS to write (checks/damage_gds.py spacing: a Metal1 gap
#         cut to T(m1_space) - T(damage_gap_cut), below M1.b)
# result: empty; prints the DAMAGE line and "DRC <cell> <count> <rules>";
#         an error when the damage cannot be made
#-----------------------------------------------------------------------
proc ::celab::cmd::spacing-drc {cell out} {
    set root $::celab::main::root
    file mkdir [file dirname $out]
    puts [exec $::env(PYTHON_EXE) [file join $root checks damage_gds.py] spacing \
              [file join $root build gds $cell.gds] $cell $out]
    set r [::celab::main::drc $out $cell [file join [file dirname $out] drc_$cell]]
    puts "DRC $cell [dict get $r count] [join [dict get $r rules] ,]"
    return
}

#-----------------------------------------------------------------------
# cmd::release: bin/celab release <version>: tag v<version> on HEAD, refused
#       while UNMET.md (the one list of figures not yet met) has a row or the
#       work tree has uncommitted changes
# result: none; an error naming what stops the release
#-----------------------------------------------------------------------
proc ::celab::cmd::release {args} {
    if {[llength $args] != 1 || ![regexp {^[0-9][0-9A-Za-z.-]*$} [lindex $args 0]]} {
        error "usage: celab release <version> (make release VERSION=x.y.z)"
    }
    set root $::celab::main::root
    set f [open [file join $root UNMET.md]]; set x [read $f]; close $f
    set rows [regexp -all -inline -line {^\| (?!what \||---).*$} $x]
    if {[llength $rows]} {
        error "release refused: UNMET.md lists [llength $rows] figure(s) not yet met:\n[join $rows \n]"
    }
    if {[exec git -C $root status --porcelain] ne ""} { error "release refused: uncommitted changes" }
    exec git -C $root tag -a v[lindex $args 0] -m "celab13 [lindex $args 0]"
    puts "tagged v[lindex $args 0]"
    return
}
