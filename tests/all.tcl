# tests/all.tcl -- run every tests/*.test with tcltest and print the total.
# Usage: tclsh tests/all.tcl ?pattern...?   (pattern matches test file names)
# Each .test file runs in a child tclsh so that one file cannot break another.
# The last line is "N passed, N failed" (CI reads it).
set ::T0 [clock milliseconds]
set here [file dirname [file normalize [info script]]]
set pats [expr {[llength $argv] ? $argv : "*"}]
set files {}
foreach p $pats { foreach f [glob -nocomplain [file join $here $p.test]] { lappend files $f } }
set files [lsort -unique $files]
set passed 0; set failed 0; set bad {}
foreach f $files {
    set t0 [clock milliseconds]
    set st [catch {exec [info nameofexecutable] $f 2>@1} out]
    puts $out
    set p 0; set q 0
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> tot p s q]} {
    } else { set q 1; puts "[file tail $f]: no tcltest summary (crashed?)" }
    incr passed $p; incr failed $q
    if {$q} { lappend bad [file tail $f] }
    puts [format "== %s: %d passed, %d failed, %.1f s" [file tail $f] $p $q [expr {([clock milliseconds]-$t0)/1000.0}]]
}
if {[llength $bad]} { puts "failing files: [join $bad {, }]" }
puts [format "test time: %.0f s" [expr {([clock milliseconds] - $::T0) / 1000.0}]]
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
