# tests/flow.test -- issue 7 logic side: flow/celab_cr8x8.v with the lab cells.
# Needs yosys, iverilog and the kit; the block tests (flow-4.*) need ORFS,
# OpenROAD, KLayout and OpenSTA and run `bin/celab block` once (about 5-10 min)
# for all of them: route, merged DRC, LVS, timing.  The simulation uses the
# real lab models cells/<cell>/<cell>.v.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set m [::celab::flow::models]
testConstraint models [expr {[llength [dict get $m missing]] == 0}]
if {[llength [dict get $m missing]]} { puts "flow.test: no model for [join [dict get $m missing] {, }]: simulation tests skipped" }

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
    list [regexp {\.INIT\(|\.RESOLVE\(|\.SEED\(} $x] [regexp {module celab_cr8x8\(} $x]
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
    puts "flow-2.1: cycles=[dict get $r cycles] mismatches=[dict get $r mismatches] funcerrors=[dict get $r funcerrors] tiebits=[dict get $r tiebits]"
    # tiebits: resp bits of the mode-1 race (RTL x) are not compared; every
    # mode-0 evaluation is checked to give a known resp (funcerrors)
    list [dict get $r pass] [dict get $r mismatches] [dict get $r funcerrors] [expr {[dict get $r cycles] > 3000}] \
        [expr {[dict get $r tiebits] > 0}]
} -result {1 0 0 1 1}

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

test flow-4.0 {lab LEF: a signal pin includes its Metal2 strap (router access)} -body {
    set fh [open [file join $::ROOT views celab13.lef]]; set x [read $fh]; close $fh
    regexp {MACRO celab_srpuf_1.*?PIN RESET_B(.*?)END RESET_B} $x -> p
    list [regexp {LAYER Metal1} $p] [regexp {LAYER Metal2} $p]
} -result {1 1}

# the whole block flow, once for all flow-4.* tests (run by the first of them
# that is selected): synth, ORFS route, merged GDS, DRC, LVS, STA
proc blockrun {} {
    if {[info exists ::blockrc]} return
    set ::blockrc [catch {exec tclsh [file join $::ROOT bin celab] block 2>@1} ::blockout]
    puts $::blockout
}
proc blockline {step} {
    blockrun
    foreach l [split $::blockout \n] { if {[string match "BLOCK $step *" $l]} { return $l } }
    return "no BLOCK $step line"
}

test flow-4.1 {block: ORFS places and routes celab_cr8x8; merged GDS and netlist written} -body {
    blockrun
    set d [file join $::ROOT build block]
    list [regexp {^BLOCK orfs done} [blockline orfs]] \
        [file exists [file join $d celab_cr8x8.gds]] [file exists [file join $d celab_cr8x8.cdl]]
} -result {1 1 1}

test flow-4.2 {block: every lab logic cell, the lab tap and the kit's cells are in the routed netlist} -body {
    blockrun
    set fh [open [file join $::ROOT build block celab_cr8x8.cdl]]; set x [read $fh]; close $fh
    list {*}[lmap c [concat $::celab::flow::logic_cells celab_tap_1] {expr {[regexp "\\m$c\\M" $x] ? "" : $c}}] \
        [regexp {sg13g2_dfrbpq_1} $x]
} -result [concat [lrepeat 10 {}] 1]

test flow-4.3 {block: merged GDS has 0 errors in the kit DRC with antenna rules (run_drc.py --no_density --antenna)} -body {
    lrange [blockline drc] 0 2
} -result {BLOCK drc 0}

test flow-4.4 {block: kit KLayout LVS, merged GDS vs routed netlist (kit + lab CDL)} -body {
    lrange [blockline lvs] 0 2
} -result {BLOCK lvs match}

test flow-4.4b {block LVS fails on a reference with one kit inverter's input and output swapped} -body {
    blockrun
    set d [file join $::ROOT build block]
    set fh [open [file join $d celab_cr8x8_lvs.cdl]]; set x [read $fh]; close $fh
    # first inverter instance of the block: "X<name> <n1> <n2> VDD VSS sg13g2_inv_1"
    regexp -indices -line {^(X\S+) (\S+) (\S+) (VDD VSS sg13g2_inv_1)$} $x span
    set line [string range $x {*}$span]
    regexp {^(X\S+) (\S+) (\S+) (.*)$} $line -> n a b rest
    set x [string replace $x {*}$span "$n $b $a $rest"]
    set bad [file join $d broken_lvs.cdl]
    set fh [open $bad w]; puts -nonewline $fh $x; close $fh
    set l [::celab::flow::block_lvs [file join $d celab_cr8x8.gds] $bad celab_cr8x8 [file join $d lvs_broken]]
    dict get $l match
} -result 0

# timing closure needs every lab cell timed: while the committed Liberty lacks
# a cell (the stateful cells are not characterised yet), OpenSTA sees it as a
# black box and "met" would mean nothing -- the two tests wait (issue 7 open)
set fh [open [file join $::ROOT views celab13_typ_1p20V_25C.lib]]; set LIB [read $fh]; close $fh
# (a 3.3 V cell, T(hv_cells), is in its own corners' Liberty, never in this one)
set nolib [lmap c [cells] { expr {$c in $::celab::T(hv_cells) || [regexp "cell\\s*\\(\\s*\"?$c\"?\\s*\\)" $LIB] ? [continue] : $c} }]
testConstraint libComplete [expr {[llength $nolib] == 0}]
if {[llength $nolib]} { puts "flow.test: not in the lab Liberty: [join $nolib {, }]: timing tests flow-4.5/4.6 skipped" }
test flow-4.5 {block: OpenSTA with the lab Liberty meets flow/celab_cr8x8.sdc at 3 corners} -constraints libComplete -body {
    lmap c {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C} { lindex [blockline "sta $c"] 5 }
} -result {met met met}

test flow-4.6 {block: overall pass} -constraints libComplete -body {
    blockrun
    list $::blockrc [regexp {BLOCK celab_cr8x8 pass} $::blockout]
} -result {0 1}

cleanupTests
