# tests/batch.test -- the batched kit DRC (checks/batchdrc.py) gives every cell
# what a separate run of the kit's run_drc.py gives it.
#
# Jobs: every staff reference (build/gds) and every DRC case of tests/cases
# (built by the grader up to its DRC step), each alone; the references' and
# the edge-pin case's abutment arrays with kit cells. Each job is run on its
# own (batchdrc.py --single: run_drc.py --no_density on that layout) and all
# together in one batch; per job the error count, the rules and every
# marker's rule, cell and x,y must be equal. The DRC cases are damaged cells:
# inside the batch each must still be caught with its stated rule.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set PY $::env(PYTHON_EXE)
set W [file join $::ROOT build batchtest]
file delete -force $W
file mkdir $W
set t0 [clock seconds]

# the DRC cases, built as the grader builds them (up to its drc step)
set CASES {}
set cmds [dict create]
foreach e [lsort [glob [file join $::ROOT tests cases * *.expect]]] {
    set exp [string trim [read [set f [open $e]]]][close $f]
    if {[dict get $exp check] ni {drc abut}} { continue }
    set c [dict get $exp cell]
    set name [file tail [file dirname $e]].[file rootname [file tail $e]]
    set sub [lindex [glob [file rootname $e].*] 0]
    foreach s [glob [file rootname $e].*] { if {[file extension $s] ne ".expect"} { set sub $s } }
    dict set CASES $name [list $c $exp [file join $W case $name]]
    dict set cmds $name [list tclsh $::CELAB grade $c $sub -out [file join $W case $name] -upto drc]
}
set built [::celab::main::pool $cmds]

set jobs {}
foreach c [cells] {
    lappend jobs [list ref.$c alone [file join $::ROOT build gds $c.gds] $c] \
                 [list abut.$c abut [file join $::ROOT build gds $c.gds] $c]
}
dict for {name v} $CASES {
    lassign $v c exp dir
    lappend jobs [list $name alone [file join $dir gds $c.gds] $c]
    if {[dict get $exp check] eq "abut"} { lappend jobs [list abut.$name abut [file join $dir gds $c.gds] $c] }
}
set jf [file join $W jobs.txt]
set f [open $jf w]; foreach j $jobs { puts $f [join $j] }; close $f
# separate runs: all but the references' abutment arrays (their 0 is shown
# by lab0.test's batch; the abut case below compares an array with errors)
set sf [file join $W single.txt]
set SJOBS [lmap j $jobs { expr {[regexp {^abut\.celab_\w+$} [lindex $j 0]] ? [continue] : $j} }]
set f [open $sf w]; foreach j $SJOBS { puts $f [join $j] }; close $f
# timed: run a command under /usr/bin/time; result {status output cpu-seconds wall-seconds}
proc timed {args} {
    set tf [file join $::W time.[clock microseconds]]
    set st [catch {exec /usr/bin/time -o $tf -f "%U %S %e" {*}$args 2>@1} out]
    set f [open $tf]; lassign [read $f] u s e; close $f
    return [list $st $out [expr {$u + $s}] $e]
}
lassign [timed $PY [file join $::ROOT checks batchdrc.py] --single $sf [file join $W single]] single_st single_out CS WS
lassign [timed $PY [file join $::ROOT checks batchdrc.py] $jf [file join $W batch]] batch_st batch_out CB WB
# a kit run that ended incomplete is run again by checks/kitdrc.py (its
# stderr says so): such a batch's CPU holds two runs, so it is timed once
# more, and both figures are printed
set RETRIED [regexp -all {incomplete \([^\n]*running it again} $batch_out]
if {$RETRIED} {
    puts "batch.test: the batch's kit run was incomplete and ran again ($RETRIED x, [format %.0f $CB] s CPU): timed once more"
    lassign [timed $PY [file join $::ROOT checks batchdrc.py] $jf [file join $W batch]] batch_st batch_out CB WB
}
puts "batch.test: kit runs repeated as incomplete: single [regexp -all {running it again} $single_out], batch [regexp -all {running it again} $batch_out]"
set RATIO [expr {($CB / [llength $jobs]) / ($CS / [llength $SJOBS])}]
puts [format "batch.test: separate runs: %d layouts, %.0f s CPU (%.1f s a layout), %.0f s wall; one batch: %d layouts, %.0f s CPU (%.1f s a layout), %.0f s wall; batched/single per layout %.3f" \
    [llength $SJOBS] $CS [expr {$CS / [llength $SJOBS]}] $WS [llength $jobs] $CB [expr {$CB / [llength $jobs]}] $WB $RATIO]

# result: dict job -> {count rules-list sorted-markers}
proc result {dir} {
    set r [dict create]; set m [dict create]
    set f [open [file join $dir result.txt]]; fconfigure $f -encoding utf-8
    foreach l [split [read $f] \n] {
        if {[regexp {^JOB (\S+) (\d+) ?(\S*)$} $l -> n k rules]} { dict set r $n [list $k $rules]; dict set m $n {} }
        if {[regexp {^MARKER (\S+) (\S+ \S+ \S+ \S+)} $l -> n x]} { dict lappend m $n $x }
    }
    close $f
    dict map {n v} $r { lappend v [lsort [dict get $m $n]] }
}

test batch-0.1 {every DRC case was built up to its DRC step} -body {
    set bad {}
    dict for {name v} $built { if {[lindex $v 0] || ![regexp {STATE \S+ failed=-} [lindex $v 1]]} { lappend bad $name } }
    list [dict size $CASES] $bad
} -match glob -result {[1-9]* {}}

test batch-0.2 {both runs ran} -body {
    list $single_st $batch_st
} -result {0 0}

set S [result [file join $W single]]
set B [result [file join $W batch]]
foreach j $SJOBS {
    set n [lindex $j 0]
    test batch-1.$n "$n: the batch gives the count, rules and markers of a separate run" -body {
        expr {[dict get $B $n] eq [dict get $S $n] ? "equal" : "batch [dict get $B $n] vs single [dict get $S $n]"}
    } -result equal
}
dict for {name v} $CASES {
    lassign $v c exp
    set key [expr {[dict get $exp check] eq "abut" ? "abut.$name" : $name}]
    test batch-2.$name "damaged cell $name inside the batch is caught with [dict get $exp reason]" -body {
        lassign [dict get $B $key] k rules
        list [expr {$k > 0}] [expr {[string first [dict get $exp reason] $rules] >= 0}]
    } -result {1 1}
}
test batch-3.2 {batched DRC costs under a quarter of a separate run per layout (CPU seconds)} -body {
    expr {$RATIO < 0.25 ? "under" : "ratio $RATIO"}
} -result under

test batch-3.1 {the references are clean in the batch, alone and abutted} -body {
    lmap c [cells] { expr {[lindex [dict get $B ref.$c] 0] + [lindex [dict get $B abut.$c] 0]} }
} -result [lrepeat [llength [cells]] 0]

# a run_drc.py run in which a rule table's process failed misses that
# table's markers in its merged report: checks/kitdrc.py must refuse it
proc incomplete {dir} {
    set st [catch {exec $::PYTHON_EXE [file join $::ROOT checks kitdrc.py] incomplete $dir} out]
    list $st [string trim [regsub {child process exited abnormally} $out ""]]
}
set ::PYTHON_EXE $PY
test batch-4.1 {a kit DRC run whose rule table failed or did not end is refused} -body {
    set src [file join $W batch drc]
    set res [list [incomplete $src]]
    foreach how {exception unfinished} {
        set d [file join $W incomplete $how]
        file delete -force $d; file mkdir [file dirname $d]
        file copy $src $d
        if {$how eq "exception"} {
            set f [open [file join $d run.log] a]; puts $f "ERROR | main generated an exception: killed"; close $f
        } else {
            set lg [lindex [glob [file join $d *_main.log]] 0]
            set f [open $lg]; set x [read $f]; close $f
            set f [open $lg w]; puts -nonewline $f [regsub -all {completed in} $x {}]; close $f
        }
        lappend res [incomplete $d]
    }
    set res
} -match glob -result {{0 {}} {1 {run.log says 'generated an exception'}} {1 {rule table log *_main.log has no end}}}

puts "batch.test: [expr {[clock seconds] - $t0}] s"
cleanupTests
