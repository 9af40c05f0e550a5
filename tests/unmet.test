# tests/unmet.test -- the one list of figures not yet met (UNMET.md): the test
# runner fails a skipped test that no row names and prints the list; `make
# release` refuses to tag while the list has a row and tags when it is empty.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set W [file join $::ROOT build unmettest]
file delete -force $W
file mkdir [file join $W tests]
file copy [file join $::ROOT tests all.tcl] [file join $W tests all.tcl]
file copy [file join $::ROOT tests unmet.tcl] [file join $W tests unmet.tcl]
file copy [file join $::ROOT UNMET.md] [file join $W UNMET.md]
# the copy gets one row of its own, naming the probe's listed test (the real
# list's rows come and go as figures are met)
set f [open [file join $W UNMET.md] a]
puts $f "| probe figure | met | not yet | probe-listed |"
close $f
set f [open [file join $W tests probe.test] w]
puts $f {package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose [concat [::tcltest::configure -verbose] skip]
testConstraint off 0
test probe-unlisted {skipped, named by no row} -constraints off -body {} -result {}
test probe-listed {skipped, named by a row of UNMET.md} -constraints off -body {} -result {}
test probe-ok {runs} -body {} -result {}
cleanupTests}
close $f

test unmet-1.1 {a skipped test that no UNMET.md row names fails the run; a named one does not} -body {
    catch {exec tclsh [file join $W tests all.tcl] 2>@1} out
    list [regexp -line {probe-unlisted SKIPPED \(off\) but UNMET.md has no row naming it} $out] \
         [regexp {probe-listed SKIPPED[^\n]*counted} $out] [lsearch -inline -regexp [split $out \n] {^\d+ passed, \d+ failed$}]
} -result {1 0 {1 passed, 1 failed}}

test unmet-1.2 {the runner prints UNMET.md (every row) before its last line} -body {
    catch {exec tclsh [file join $W tests all.tcl] 2>@1} out
    set f [open [file join $W UNMET.md]]; set x [read $f]; close $f
    set rows [regexp -all -inline -line {^\| (?!what \||---).*$} $x]
    list [regexp "UNMET.md: [llength $rows] figure" $out] [expr {[llength [lmap r $rows { expr {[string first $r $out] >= 0 ? 1 : [continue]} }]] == [llength $rows]}]
} -result {1 1}

test unmet-2.1 {make release refuses while UNMET.md has a row, and tags when it is empty} -setup {
    set g [file join $W repo]
    exec git clone -q $::ROOT $g
    exec git -C $g config user.email ci@celab13 ; exec git -C $g config user.name ci
    # the work tree's release files (the test runs before they are committed too)
    foreach p {UNMET.md Makefile tcl/celab/checks.tcl tcl/celab/main.tcl bin/celab} {
        file copy -force [file join $::ROOT $p] [file join $g $p]
    }
    exec git -C $g add -A
    catch {exec git -C $g commit -qm "work tree release files"}
} -body {
    set r1 [catch {exec make -C $g release VERSION=0.0.0-test 2>@1} o1]
    set t1 [exec git -C $g tag -l v0.0.0-test]
    set f [open [file join $g UNMET.md]]; set x [read $f]; close $f
    set f [open [file join $g UNMET.md] w]
    puts -nonewline $f [join [lmap l [split $x \n] { expr {[regexp {^\| (?!what \||---)} $l] ? [continue] : $l} }] \n]
    close $f
    exec git -C $g commit -qam "all figures met (test)"
    set r2 [catch {exec make -C $g release VERSION=0.0.0-test 2>@1} o2]
    list $r1 [regexp {release refused: UNMET.md lists \d+ figure} $o1] $t1 $r2 [exec git -C $g tag -l v0.0.0-test]
} -result {1 1 {} 0 v0.0.0-test}

cleanupTests
