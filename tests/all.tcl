# tests/all.tcl -- run every tests/*.test with tcltest and print the total.
# Usage: tclsh tests/all.tcl ?pattern...?   (pattern matches test file names)
# Each .test file runs in a child tclsh so that one file cannot break another;
# CELAB_TEST_JOBS files (default 2) run at once, their output printed whole
# when each ends. A skipped test counts as failed unless its name stands in
# the "where tested" column of UNMET.md (the one list of figures not yet met),
# which is printed before the last line, "N passed, N failed" (CI reads it).
set ::T0 [clock milliseconds]
set here [file dirname [file normalize [info script]]]
set pats [expr {[llength $argv] ? $argv : "*"}]
set files {}
foreach p $pats { foreach f [glob -nocomplain [file join $here $p.test]] { lappend files $f } }
set files [lsort -unique $files]
# the longest files first, so that the last to start is a short one (on 2
# cores grade.test alone ran 20 min, and it started fifth in name order)
set first {grade flow orfs orfs_antenna batch lab0 lib}
set files [concat [lmap n $first { set f [file join $here $n.test]; expr {$f in $files ? $f : [continue]} }] \
               [lmap f $files { expr {[file rootname [file tail $f]] in $first ? [continue] : $f} }]]
set jobs [expr {[info exists ::env(CELAB_TEST_JOBS)] ? $::env(CELAB_TEST_JOBS) : 2}]
set passed 0; set failed 0; set bad {}; set running 0

# unmet_names: is a test named in UNMET.md (tests/unmet.tcl)
source [file join $here unmet.tcl]

proc finish {f chan t0} {
    global passed failed bad running
    fconfigure $chan -blocking 1
    set out [expr {[info exists ::buf($chan)] ? $::buf($chan) : ""}][read $chan]
    unset -nocomplain ::buf($chan)
    set st [catch {close $chan} msg opts]
    puts $out
    set p 0; set q 0
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> tot p s q]} {
        # why, where CI's tail shows it: the exit (or signal) and the last lines
        set how [expr {$st ? [dict get $opts -errorcode] : "exit 0"}]
        set tail [join [lrange [split [string trim $out] \n] end-5 end] "\n    "]
        set q 1; puts "[file tail $f]: no tcltest summary ($how); its last lines:\n    $tail"
        set why [lindex [split [string trim $out] \n] end]
        regexp {([^\n]*)\n\s+while executing} $out -> why
        lappend ::crashed "[file tail $f] ($how): $why"
    }
    # skipped tests (tcltest -verbose s: "++++ <name> SKIPPED: <constraint>")
    foreach {- name why} [regexp -all -inline -line {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $out] {
        if {![unmet_names $name]} {
            puts "[file tail $f]: $name SKIPPED ($why) but UNMET.md has no row naming it: counted as failed"
            incr q
        }
    }
    incr passed $p; incr failed $q
    if {$q} { lappend bad [file tail $f] }
    puts [format "== %s: %d passed, %d failed, %.1f s" [file tail $f] $p $q [expr {([clock milliseconds]-$t0)/1000.0}]]
    flush stdout
    incr running -1
}

foreach f $files {
    while {$running >= $jobs} { vwait running }
    set chan [open |[list [info nameofexecutable] $f 2>@1] r]
    fconfigure $chan -blocking 0
    set t0 [clock milliseconds]
    fileevent $chan readable [list apply {{f chan t0} {
        if {[eof $chan]} { fileevent $chan readable {}; finish $f $chan $t0; return }
        append ::buf($chan) [read $chan]
    }} $f $chan $t0]
    incr running
}
while {$running > 0} { vwait running }
if {[llength $bad]} { puts "failing files: [join $bad {, }]" }
# the one list of figures not yet met, printed in every run
set p [file join $here .. UNMET.md]
if {[file exists $p]} {
    set f [open $p]; set x [read $f]; close $f
    set rows [llength [regexp -all -inline -line {^\| (?!what \||---)} $x]]
    puts "---- UNMET.md: $rows figure(s) not yet met ----"
    puts [string trim [join [lmap l [split $x \n] { expr {[string match "|*" $l] ? $l : [continue]} }] \n]]
    puts "----"
}
foreach c [expr {[info exists ::crashed] ? $::crashed : {}}] { puts "stopped without a summary: $c" }
puts [format "test time: %.0f s" [expr {([clock milliseconds] - $::T0) / 1000.0}]]
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
