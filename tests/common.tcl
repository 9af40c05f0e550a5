# tests/common.tcl -- sourced by every .test file: tcltest, paths, helpers.
package require tcltest
namespace import ::tcltest::*
set ::ROOT [file dirname [file dirname [file normalize [info script]]]]
set ::CELAB [file join $::ROOT bin celab]
source [file join $::ROOT tech celab.tcl]
source [file join $::ROOT tcl celab main.tcl]
set ::celab::main::root $::ROOT
foreach f [lsort [glob -nocomplain [file join $::ROOT tcl celab *.tcl]]] {
    if {[file tail $f] ni {main.tcl util.tcl}} { source $f }
}
# celab: run bin/celab, return its output; an error carries the output
proc celab {args} { exec tclsh $::CELAB {*}$args 2>@1 }
# cells: the lab cells that exist
proc cells {} { ::celab::main::cells }
# skipped tests are printed ("++++ <name> SKIPPED: <constraint>"): tests/all.tcl
# fails any whose name has no row in UNMET.md
::tcltest::configure -verbose [concat [::tcltest::configure -verbose] skip]
