# tests/flow.test -- issue 7 logic side: flow/celab_cr8x8.v with the lab cells.
# Needs yosys, iverilog and the kit.  The simulation tests need a Verilog model
# of every lab cell the block uses (cells/<cell>/<cell>.v); while some are
# missing they are skipped, unless CELAB_TEMP_MODELS=1 lets the temporary
# build/flow/models/ stand in (flow testing only: say so when reporting).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set m [::celab::flow::models]
testConstraint models [expr {[llength [dict get $m missing]] == 0}]
testConstraint noviews [expr {![file exists [file join $::ROOT views celab13.lef]]}]
if {[llength [dict get $m missing]]} { puts "flow.test: no model for [join [dict get $m missing] {, }]: simulation tests skipped" }
if {[llength [dict get $m temp]]} { puts "flow.test: TEMPORARY models used for [join [dict get $m temp] {, }]" }

# the lab and kit netlists, once for the whole file
set gl  [::celab::flow::synth lab]
set kit [::celab::flow::synth kit]
set fh [open $gl]; set GL [read $fh]; close $fh

# instances of one cell type in a Yosys netlist: list of {name {pin net ...}}
proc instances {text type} {
    set r {}
    foreach {all name body} [regexp -all -inline "$type\\s+(?:#\\(\[^;\]*?\\)\\s*)?(\\S+)\\s*\\((\[^;\]*?)\\);" $text] {
        set pins {}
        foreach {a p n} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] { lappend pins $p [string trim $n] }
        lappend r [list $name $pins]
    }
    return $r
}
# drivers: net -> {type inputs} for the kit inverters/buffers
proc inv_driving {text net} {
    foreach i [instances $text sg13g2_inv_1] {
        set p [lindex $i 1]
        if {[dict get $p Y] eq $net} { return [dict get $p A] }
    }
    return ""
}

test flow-1.1 {every lab logic cell is instanced in the GL netlist} -body {
    lmap c $::celab::flow::logic_cells { expr {[llength [instances $GL $c]] > 0 ? "" : $c} }
} -result [lrepeat 9 {}]

test flow-1.2 {techmap: each celab_srpuf_1 RESET_B is a kit inverter of rst} -body {
    set bad {}
    set p [instances $GL celab_srpuf_1]
    foreach i $p { if {[inv_driving $GL [dict get [lindex $i 1] RESET_B]] ne "rst"} { lappend bad [lindex $i 0] } }
    list [llength $p] $bad
} -result {8 {}}

test flow-1.3 {techmap: celab_alarm_1 RESET_B = !rst and SET_B = !set through kit inverters} -body {
    set a [lindex [instances $GL celab_alarm_1] 0 1]
    list [inv_driving $GL [dict get $a RESET_B]] [expr {[inv_driving $GL [dict get $a SET_B]] ne ""}]
} -result {rst 1}

test flow-1.4 {the netlist for OpenROAD carries no model parameters} -body {
    set fh [open [file join $::ROOT build flow celab_cr8x8_orfs.v]]; set x [read $fh]; close $fh
    list [regexp {POWERUP|\.TIE\(|\.SEED\(} $x] [regexp {module celab_cr8x8\(} $x]
} -result {0 1}

test flow-1.5 {pin names of flow/celab_cells_bb.v match the lab cells' models that exist} -body {
    set fh [open [file join $::ROOT flow celab_cells_bb.v]]; set bb [read $fh]; close $fh
    set bad {}
    foreach c [concat $::celab::flow::logic_cells $::celab::flow::flow_cells] {
        set mf [file join $::ROOT cells $c $c.v]
        if {![file exists $mf]} continue
        set fh [open $mf]; set x [read $fh]; close $fh
        regexp "module\\s+$c\\s*(?:#\\(.*?\\)\\s*)?\\((\[^;\]*)\\);" $x -> ml
        regexp "module\\s+$c\\s*(?:#\\(.*?\\)\\s*)?\\((\[^;\]*)\\);" $bb -> bl
        set norm {{s} {lsort [lmap w [regexp -all -inline {\w+} $s] {expr {$w in {input output inout wire reg} ? [continue] : $w}}]}}
        if {[apply $norm $ml] ne [apply $norm $bl]} { lappend bad "$c model=[apply $norm $ml] bb=[apply $norm $bl]" }
    }
    set bad
} -result {}

test flow-2.1 {RTL vs GL: 256 challenges x 2 modes, reset and alarm sequences, no mismatch} -constraints models -body {
    set r [::celab::flow::sim]
    puts "flow-2.1: cycles=[dict get $r cycles] mismatches=[dict get $r mismatches] funcerrors=[dict get $r funcerrors]"
    list [dict get $r pass] [dict get $r mismatches] [dict get $r funcerrors] [expr {[dict get $r cycles] > 3000}]
} -result {1 0 0 1}

test flow-2.2 {a GL netlist with one reset inverter turned into a buffer fails} -constraints models -body {
    set b [::celab::flow::break_netlist $gl [file join $::ROOT build flow broken_gl.v]]
    set r [::celab::flow::sim $b broken]
    list [dict get $r pass] [expr {[dict get $r mismatches] > 0}]
} -result {0 1}

test flow-2.3 {a GL netlist with one kit XOR turned into XNOR fails} -constraints models -body {
    set b [::celab::flow::break_netlist $gl [file join $::ROOT build flow broken2_gl.v] xor2xnor]
    set r [::celab::flow::sim $b broken2]
    list [dict get $r pass] [expr {[dict get $r mismatches] > 0}]
} -result {0 1}

test flow-3.1 {flow/area.md regenerates identically} -body {
    set fh [open [file join $::ROOT flow area.md]]; set old [read $fh]; close $fh
    expr {[::celab::flow::area_table] eq $old}
} -result 1

test flow-3.2 {area table: kit-only mapping has no lab cell, lab mapping has all 9} -body {
    set a [::celab::flow::stat_cells [file join $::ROOT build flow stat_kit.txt]]
    set b [::celab::flow::stat_cells [file join $::ROOT build flow stat_lab.txt]]
    list [llength [lsearch -all -glob [dict keys $a] celab_*]] [llength [lsearch -all -glob [dict keys $b] celab_*]]
} -result {0 9}

test flow-4.1 {block: says what is missing instead of running without views} -constraints noviews -body {
    set miss [::celab::flow::block_missing]
    expr {[lsearch -glob $miss views/celab13.lef*] >= 0}
} -result 1

cleanupTests
