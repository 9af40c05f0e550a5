# tests/xschem.test -- issue 13 item 5: every lab cell with a CDL has an xschem
# symbol and schematic drawn with the kit's sg13g2_pr device symbols; xschem
# (kit xschemrc, batch) netlists the symbol and its schematic, and netgen with
# the kit's setup matches that netlist with the hand CDL (a W or L outside the
# setup's tolerance counts as a mismatch). Generated views are regenerated
# from the CDL and must equal the committed ones. Damaged schematics (a W
# changed, two nets swapped, a pin direction changed, a view missing) must fail.
# Needs xschem, netgen and the kit; no cell needs to be built.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set B [file join $::ROOT build xschem_check]
file delete -force $B
file mkdir $B

proc slurp {p} { set f [open $p]; set x [read $f]; close $f; return $x }
proc spit {p x} { set f [open $p w]; puts -nonewline $f $x; close $f }
# xs: the comparison of one cell's views, as "match|MISMATCH reason"
proc xs {cell dir {src ""}} {
    set r [::celab::xschem::compare $cell $dir $src]
    return "[expr {[dict get $r match] ? "match" : "MISMATCH"}] [dict get $r reason]"
}
# copy_views: the committed .sch/.sym of a cell into a folder; result: folder
proc copy_views {cell dir} {
    file mkdir $dir
    foreach e {sch sym} { file copy -force [file join $::ROOT cells $cell $cell.$e] $dir }
    return $dir
}

# relabel: one schematic line with the net label lab=<from> made lab=<to>
proc relabel {line from to} {
    if {![regsub "lab=$from\\M" $line "lab=$to" line]} { error "damage not applied: $line" }
    return $line
}

set CDLCELLS [lmap c [cells] {expr {[file exists [file join $::ROOT cells $c $c.cdl]] ? $c : [continue]}}]

test xschem-cells {cells with a CDL are found (the list the tests below cover)} -body {
    expr {[llength $CDLCELLS] >= 11}
} -result 1

foreach cell $CDLCELLS {
    # a missing .sch or .sym is an error here: the test fails, it is not skipped
    test xschem-lvs-$cell "$cell: xschem netlist of its symbol and schematic matches $cell.cdl in netgen" -body {
        xs $cell [file join $B $cell]
    } -match glob -result "match *"
    test xschem-regen-$cell "$cell: a generated .sch/.sym equals the one regenerated from the CDL" -body {
        set out {}
        set gen [file join $B gen $cell]
        ::celab::xschem::write $cell $gen
        foreach e {sch sym} {
            set p [file join $::ROOT cells $cell $cell.$e]
            if {![file exists $p]} { lappend out "missing $cell.$e"; continue }
            # a hand-drawn view (marker removed) is checked by netgen only
            if {[string first $::celab::xschem::marker [slurp $p]] < 0} continue
            if {[catch {exec diff $p [file join $gen $cell.$e]} d]} { lappend out "$cell.$e differs: [lindex [split $d \n] 0]" }
        }
        join $out "; "
    } -result ""
}

#--- damaged views must fail -------------------------------------------------
set DC celab_rostage_1
test xschem-damage-w {a W changed in the schematic is a mismatch} -body {
    set d [copy_views $DC [file join $B damage w src]]
    set p [file join $d $DC.sch]
    set t [slurp $p]
    # MN0 (the A device next to Y): 740 nm -> 1 um
    if {![regsub {(name=MN0 m=1 w=)740\.00n} $t {\11.00u} t]} { error "damage not applied" }
    spit $p $t
    xs $DC [file join $B damage w run] $d
} -result "MISMATCH device sizes differ (netgen property errors)"

test xschem-damage-net {two nets swapped at a gate is a mismatch} -body {
    set d [copy_views $DC [file join $B damage net src]]
    set p [file join $d $DC.sch]
    set t [slurp $p]
    # MN0's gate label A -> EN and MN1's gate EN -> A: the stack order swapped
    set lines [split $t \n]
    set i0 [lsearch -regexp $lines {name=MN0 }]
    set i1 [lsearch -regexp $lines {name=MN1 }]
    # each device line is followed by its D, G, S, B wires and labels: G is the 2nd pair
    set g0 [expr {$i0 + 4}]; set g1 [expr {$i1 + 4}]
    foreach {g from to} [list $g0 A EN $g1 EN A] {
        lset lines $g [relabel [lindex $lines $g] $from $to]
        lset lines [expr {$g - 1}] [relabel [lindex $lines [expr {$g - 1}]] $from $to]
    }
    spit $p [join $lines \n]
    # the swapped stack is the same graph but for which pin drives which
    # device: netgen matches the netlists and fails the cell's pin matching
    xs $DC [file join $B damage net run] $d
} -result "MISMATCH circuits do not match; pins differ"

test xschem-damage-node {a source moved to another net (series stack made parallel) is a mismatch} -body {
    set d [copy_views $DC [file join $B damage node src]]
    set p [file join $d $DC.sch]
    set lines [split [slurp $p] \n]
    # MN0's source (its 3rd pin: wire and label 5 and 6 lines below it): net1 -> VSS
    set i0 [lsearch -regexp $lines {name=MN0 }]
    foreach k {5 6} { lset lines [expr {$i0 + $k}] [relabel [lindex $lines [expr {$i0 + $k}]] net1 VSS] }
    spit $p [join $lines \n]
    xs $DC [file join $B damage node run] $d
} -result "MISMATCH xschem: Warning: open net: net1; netlists do not match (devices or nets differ)"

test xschem-damage-open {a gate label renamed to a net nothing drives (a dangling net) is named by xschem} -body {
    set d [copy_views $DC [file join $B damage open src]]
    set p [file join $d $DC.sch]
    set lines [split [slurp $p] \n]
    set i0 [lsearch -regexp $lines {name=MN0 }]
    foreach k {3 4} { lset lines [expr {$i0 + $k}] [relabel [lindex $lines [expr {$i0 + $k}]] A A_typo] }
    spit $p [join $lines \n]
    xs $DC [file join $B damage open run] $d
} -match glob -result "MISMATCH xschem: *A_typo*"

test xschem-damage-dir {an output drawn as an input pin is a mismatch} -body {
    set d [copy_views $DC [file join $B damage dir src]]
    set p [file join $d $DC.sch]
    set t [slurp $p]
    if {![regsub {C \{opin\.sym\}} $t {C {ipin.sym}} t]} { error "damage not applied" }
    spit $p $t
    xs $DC [file join $B damage dir run] $d
} -match glob -result "MISMATCH xschem: *Unmatched subcircuit schematic pin direction: Y*; pin Y direction I, the CDL says O"

test xschem-damage-missing {a cell with a CDL and no schematic fails (it is not skipped)} -body {
    set d [copy_views $DC [file join $B damage missing src]]
    file delete [file join $d $DC.sch]
    xs $DC [file join $B damage missing run] $d
} -returnCodes error -result "$DC: no $DC.sch (an xschem view is missing)"

test xschem-damage-regen {a hand edit of a generated schematic is caught by the regeneration check} -body {
    set d [copy_views $DC [file join $B damage regen src]]
    set p [file join $d $DC.sch]
    set t [slurp $p]
    if {![regsub {(name=MP0 m=1 w=)1\.12u} $t {\11.120u} t]} { error "damage not applied" }
    spit $p $t
    set gen [file join $B gen $DC]
    ::celab::xschem::write $DC $gen
    # still the same circuit for netgen, but no longer what the generator writes
    list [lindex [xs $DC [file join $B damage regen run] $d] 0] [catch {exec diff $p [file join $gen $DC.sch]}]
} -result {match 1}

cleanupTests
