# tcl/celab/gradetime.tcl -- time of each grader step, as a committed report
#
#   celab grade-timing ?-out <file>? ?cell ...?
#
# Grades each staff reference (default celab_shield_1, a typical logic cell that
# goes through every step; a generator that sources another file cannot be
# submitted as one file), submitted as build/grade-timing/timing_<cell>.tcl,
# with bin/celab grade, reads the seconds of each step
# from the grade's report.md and writes a short Markdown table (default
# reports/grade_timing.md) with the machine it ran on.

namespace eval ::celab::cmd {}
namespace eval ::celab::gradetime {}

#-----------------------------------------------------------------------
# steps: seconds of each grader step from a report.md
#   text   report.md content
# result: dict with keys check -> {result seconds}, plus "ref" (staff
#         reference build) and "whole" (whole grade), seconds or "-"
#-----------------------------------------------------------------------
proc ::celab::gradetime::steps {text} {
    set d [dict create]
    foreach l [split $text \n] {
        if {[regexp {^\| (\w+) \| (\w[\w ]*?) \| .* \| ([^|]*)\|$} $l -> check res fig]} {
            if {$check eq "check"} { continue }
            set s -
            regexp {([0-9.]+) s\s*$} [string trim $fig] -> s
            dict set d $check [list $res $s]
        }
    }
    set ref -; set whole -
    regexp {reference built and measured in ([0-9.]+) s} $text -> ref
    regexp {whole grade ([0-9.]+) s} $text -> whole
    dict set d ref $ref
    dict set d whole $whole
    return $d
}

#-----------------------------------------------------------------------
# ::celab::cmd::grade-timing: grade references and write the timing table
#   args   ?-out file? ?cell ...?
# result: 0 when every reference graded pass and the file was written, else 1
#-----------------------------------------------------------------------
proc ::celab::cmd::grade-timing {args} {
    set root $::celab::main::root
    set out [file join $root reports grade_timing.md]
    if {[lindex $args 0] eq "-out"} { set out [file normalize [lindex $args 1]]; set args [lrange $args 2 end] }
    set cells [expr {[llength $args] ? $args : {celab_shield_1}}]
    set cpus ?
    catch { set cpus [string trim [exec nproc]] }
    set load ?
    catch { set f [open /proc/loadavg]; set load [lrange [read $f] 0 2]; close $f }
    set rows {}
    set ok 1
    set steps {intake build template drc lvs sim area}
    foreach cell $cells {
        # the staff generator submitted as a student file under its own name
        # (so its scratch folder is not that of another grade of the reference)
        set gen [file join $root build grade-timing timing_$cell.tcl]
        file mkdir [file dirname $gen]
        file copy -force [file join $root cells $cell $cell.tcl] $gen
        set t0 [clock milliseconds]
        if {[catch {exec [info nameofexecutable] [file join $root bin celab] grade $cell $gen 2>@1} res]} {
            puts "grade $cell failed to run: [lindex [split $res \n] end]"; set ok 0; continue
        }
        set wall [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
        set line [lindex [split [string trim $res] \n] end]
        if {![regexp {^GRADE \S+ pass } $line]} { set ok 0 }
        set rep [file join $root build grade $cell [file tail $gen] report.md]
        set f [open $rep]; set d [::celab::gradetime::steps [read $f]]; close $f
        set r [list $cell [lindex $line 2]]
        foreach s $steps { lappend r [expr {[dict exists $d $s] ? [lindex [dict get $d $s] 1] : "-"}] }
        lappend r [dict get $d ref] [dict get $d whole] $wall
        lappend rows $r
        puts $line
    }
    file mkdir [file dirname $out]
    set f [open $out w]
    puts $f "# Grader time per step\n"
    puts $f "Written by `tclsh bin/celab grade-timing [join $cells]` on [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC;"
    puts $f "$cpus CPUs, load average before the run $load (other jobs may share the machine)."
    puts $f "Seconds of each step as the grade's report.md gives them (sim covers every corner;"
    puts $f "\"ref\" is building and measuring the staff reference, the time of the area step,\nwhose own row gives no seconds: \"-\").\n"
    puts $f "| cell | grade | [join $steps { | }] | ref | whole grade | wall |"
    puts $f "|[string repeat ---| [expr {[llength $steps] + 5}]]"
    foreach r $rows { puts $f "| [join $r { | }] |" }
    close $f
    puts "wrote $out"
    return [expr {$ok ? 0 : 1}]
}
