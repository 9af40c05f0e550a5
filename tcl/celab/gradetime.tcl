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
    catch { set cpus [::celab::main::cores] }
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

#-----------------------------------------------------------------------
# ::celab::cmd::class-timing: a class folder graded by grade-all (one
#       batched DRC) against the same submissions as separate grade calls
#       (the same number at once: nproc), written to reports/class_timing.md
#   args   ?-n N? (default 40) ?-cell C? (default celab_rostage_1)
#          ?-out file?
# result: 0 when both ran and every submission got the same grade, else 1
#-----------------------------------------------------------------------
proc ::celab::cmd::class-timing {args} {
    set root $::celab::main::root
    set o [dict merge [list -n 40 -cell celab_rostage_1 -out [file join $root reports class_timing.md]] $args]
    dict with o {}
    set cell ${-cell}
    set w [file join $root build class-timing]
    file delete -force $w
    set cls [file join $w class]
    file mkdir $cls
    # the class: the reference and every committed case of the cell, in turn
    set pool [concat [list [file join $root cells $cell $cell.tcl]] \
                  [lsort [glob [file join $root tests cases $cell *.tcl]]]]
    for {set i 0} {$i < ${-n}} {incr i} {
        file copy [lindex $pool [expr {$i % [llength $pool]}]] [file join $cls [format student%02d.tcl [expr {$i + 1}]]]
    }
    set bin [list [info nameofexecutable] [file join $root bin celab]]
    set ta [::celab::gradetime::timed [concat $bin [list grade-all $cell $cls -out [file join $w all]]]]
    set cmds [dict create]
    foreach f [lsort [glob [file join $cls *.tcl]]] {
        set s [file rootname [file tail $f]]
        dict set cmds $s [concat $bin [list grade $cell $f -out [file join $w single $s]]]
    }
    set t0 [clock milliseconds]
    set cpu0 [::celab::gradetime::children_cpu]
    set res [::celab::main::pool $cmds]
    set ts [list [expr {[::celab::gradetime::children_cpu] - $cpu0}] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    # the same grade either way
    set diff {}
    dict for {s r} $res {
        set a [file join $w all $s verdict.tcl]; set b [file join $w single $s verdict.tcl]
        if {![file exists $a] || ![file exists $b]} { lappend diff $s; continue }
        set fa [open $a]; set fb [open $b]
        if {[dict get [read $fa] grade] ne [dict get [read $fb] grade]} { lappend diff $s }
        close $fa; close $fb
    }
    lassign $ta ca wa; lassign $ts cs ws
    set cpus [::celab::main::cores]
    set f [open ${-out} w]
    puts $f "# A class graded at once\n"
    puts $f "Written by `tclsh bin/celab class-timing -n ${-n} -cell $cell` on [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, $cpus CPUs."
    puts $f "The class: ${-n} submissions of $cell, the reference and its [expr {[llength $pool] - 1}] committed cases (tests/cases/$cell) in turn."
    puts $f "grade-all builds every one up to DRC, runs one batched kit DRC (alone and abutted) and then the rest;"
    puts $f "the separate calls run `bin/celab grade` on each, $cpus at once.\n"
    puts $f "| how | CPU s | wall s | wall per submission s |\n|---|---|---|---|"
    puts $f [format "| grade-all | %.0f | %.0f | %.1f |" $ca $wa [expr {$wa / ${-n}}]]
    puts $f [format "| %d separate grade calls | %.0f | %.0f | %.1f |" ${-n} $cs $ws [expr {$ws / ${-n}}]]
    puts $f [format "\ngrade-all / separate: %.2f in CPU, %.2f in wall time. Submissions graded differently: %s." \
                 [expr {$ca / $cs}] [expr {$wa / $ws}] [expr {[llength $diff] ? [join $diff {, }] : "none"}]]
    close $f
    puts "wrote ${-out}"
    return [expr {[llength $diff] ? 1 : 0}]
}

#-----------------------------------------------------------------------
# timed: run a command, result {cpu-seconds wall-seconds} (/usr/bin/time:
#       user + system of it and its children)
# children_cpu: CPU seconds of this process's finished children (/proc)
#-----------------------------------------------------------------------
proc ::celab::gradetime::timed {cmd} {
    set tf /tmp/celab_timed.[pid]
    catch {exec /usr/bin/time -o $tf -f "%U %S %e" {*}$cmd >@stdout 2>@1}
    set f [open $tf]; lassign [read $f] u s e; close $f
    file delete $tf
    return [list [expr {$u + $s}] $e]
}
proc ::celab::gradetime::children_cpu {} {
    set f [open /proc/[pid]/stat]; set x [read $f]; close $f
    set x [string range $x [expr {[string last ")" $x] + 2}] end]
    # fields after the command: cutime and cstime are the 14th and 15th (1-based from state)
    set hz 100
    return [expr {([lindex $x 13] + [lindex $x 14]) / double($hz)}]
}
