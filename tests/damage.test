# tests/damage.test -- CI proves itself: scripted damages of every LVS-clean
# lab cell must each be caught by the check named for it (tcl/celab/damage.tcl,
# checks/damage_gds.py). Copies live in build/damage/; the table goes to
# build/damage.md.
#
# One test per row. A row whose check is not written yet runs under the
# constraint have_<check> (off while the file is missing) and the test
# damage-missing FAILS naming it: a missing check never passes silently.
source [file join [file dirname [file normalize [info script]]] common.tcl]

foreach chk {drc lvs_klayout lvs_netgen sim lef_check lib_compare lib_resim} {
    testConstraint have_$chk [::celab::damage::check_available $chk]
}

set ::DRES [::celab::damage::run {} [::celab::sim::T char_jobs]]
set f [open [file join $::ROOT build damage.md] w]
puts -nonewline $f [::celab::damage::table_md $::DRES]
close $f
puts [::celab::damage::table_md $::DRES]

test damage-0.1 {some cells were damaged, and every damage kind has a row} -body {
    set cells [lsort -unique [lmap r [dict get $::DRES rows] {lindex $r 1}]]
    set kinds [lsort -unique [lmap r [dict get $::DRES rows] {lindex $r 0}]]
    list [expr {[llength $cells] > 0}] [expr {[llength $kinds] == [dict size $::celab::damage::plan]}]
} -result {1 1}

test damage-0.2 {every damage applies to at least one cell} -body {
    set bad {}
    dict for {dmg checks} $::celab::damage::plan {
        set ok 0
        foreach r [dict get $::DRES rows] {
            if {[lindex $r 0] eq $dmg && [lindex $r 3] ne "not applicable"} { set ok 1 }
        }
        if {!$ok} { lappend bad $dmg }
    }
    set bad
} -result {}

# Known gaps, each a skipped row (counted as skipped, its issue stays open):
# none. (cut/celab_glitch_1/sim was one: the cut separated only the master
# keeper pull-up MP1 from node MW -- a hold-margin fault the flop's logic does
# not show; checks/damage_gds.py now cuts the widest driver off a node's
# loads, and the sequence catches it.)
testConstraint gapClosed 0
set ::GAPS {}
set ::MISSING {}
foreach r [dict get $::DRES rows] {
    lassign $r dmg cell chk caught det
    if {$caught eq "not applicable"} continue
    if {$caught eq "check missing"} { lappend ::MISSING "$dmg/$cell/$chk" }
    set cons have_$chk
    if {"$dmg/$cell/$chk" in $::GAPS} { lappend cons gapClosed }
    test damage-$dmg-$cell-$chk "$dmg on $cell caught by $chk" -constraints $cons -body [list \
        apply {{caught det} { if {$caught ne "yes"} { return "$caught: $det" } ; return yes }} $caught $det] -result yes
}

test damage-missing {no row waits for a check that is not written} -body {
    set ::MISSING
} -result {}

cleanupTests
