# tests/orfs.test -- issue 13 item 5: flow/orfs.mk adds the lab library to
# OpenROAD-flow-scripts' ihp-sg13g2 platform. A small design of its own
# (tests/cases/orfs: 15 flops, a counter, one instanced celab_shield_1) goes
# through ORFS with only `include flow/orfs.mk` for the library, to a routed
# GDS with 0 detailed-route violations and 0 errors in the kit's DRC
# (run_drc.py --no_density, no rule switched off); lab taps and decaps are
# placed by the flow; no security cell is inferred, even without the
# fragment's DONT_USE_CELLS (the Liberty's dont_use, issue 12). Damage: without
# both Yosys maps the reset-less flops to the canary flop celab_glitch_1; a
# missing cell GDS stops make naming it.
# Needs FLOW_HOME (ORFS), the kit, views/celab13.lef and views/celab13_*.lib,
# and build/gds (built here when missing). Cores: CELAB_ORFS_CORES (default 2).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set W [file join $::ROOT build orfs_demo]
set CFG [file join $::ROOT tests cases orfs config.mk]
set TOP celab_orfs_demo
set RES [file join $W results ihp-sg13g2 $TOP base]
set CORES [expr {[info exists ::env(CELAB_ORFS_CORES)] ? $::env(CELAB_ORFS_CORES) : 2}]

proc slurp {p} { set f [open $p]; set x [read $f]; close $f; return $x }
# orfs: make in FLOW_HOME with the case's config; result: {status seconds log}
proc orfs {work log args} {
    file mkdir [file dirname $log]
    set t0 [clock milliseconds]
    set st [catch {exec {*}$::celab::main::uncapped make -C $::env(FLOW_HOME) DESIGN_CONFIG=$::CFG WORK_HOME=$work \
                       NUM_CORES=$::CORES {*}$args >& $log}]
    return [list $st [expr {([clock milliseconds] - $t0) / 1000.0}] $log]
}
# masters: instance count per celab_* master in a DEF or Verilog netlist
proc masters {path} {
    set d [dict create]
    foreach {- m} [regexp -all -inline {\s(celab_\w+)\s} [slurp $path]] {
        if {$m ne $::TOP} { dict incr d $m }
    }
    return $d
}

# the cells' GDS (flow/orfs.mk stops when one is missing)
set lef [file join $::ROOT views celab13.lef]
set need [lmap c [regexp -all -inline -line {^MACRO (celab_\w+)} [slurp $lef]] {
    expr {[string match MACRO* $c] ? [continue] : $c}}]
if {[llength [lmap c $need {expr {[file exists [file join $::ROOT build gds $c.gds]] ? [continue] : $c}}]]} {
    celab build {*}$need
}

# the run: ORFS (synth .. final) then the kit DRC of the merged GDS
file delete -force $W
set RUN [orfs $W [file join $W make.log]]
puts "ORFS $TOP: exit [lindex $RUN 0], [lindex $RUN 1] s wall on $CORES cores"

test orfs-1.run {ORFS runs the demo to a final GDS with the lab library from flow/orfs.mk} -body {
    list [lindex $RUN 0] [file exists [file join $RES 6_final.gds]]
} -result {0 1}

test orfs-1.views {the flow read the lab LEF and Liberty and merged the lab GDS} -body {
    set log [slurp [file join $W make.log]]
    set gds [slurp [file join $RES 6_final.gds]]
    list [regexp {read_liberty \S*/views/celab13_typ_1p20V_25C\.lib} $log] \
         [regexp {LEF file: \S*/views/celab13\.lef, created \d+ library cells} $log] \
         [expr {[string first celab_shield_1 $gds] >= 0 && [string first celab_tap_1 $gds] >= 0}]
} -result {1 1 1}

test orfs-2.route {detailed routing ends with 0 violations} -body {
    set log [slurp [file join $W logs ihp-sg13g2 $TOP base 5_2_route.log]]
    set n [lindex [regexp -all -inline {Number of violations = (\d+)} $log] end]
    list $n [file size [file join $W reports ihp-sg13g2 $TOP base 5_route_drc.rpt]]
} -result {0 0}

# one process (--mp=1, as the block's DRC): --mp=N reads the layout once a rule table
set DRCDIR [file join $W kit_drc]
file mkdir $DRCDIR
set t0 [clock milliseconds]
catch {exec $::env(PYTHON_EXE) [file join [::celab::main::pdk] libs.tech klayout tech drc run_drc.py] \
           --path=[file join $RES 6_final.gds] --topcell=$TOP --no_density --mp=1 \
           --run_dir=$DRCDIR >& [file join $DRCDIR run.log]}
puts "kit DRC of $TOP: [expr {([clock milliseconds] - $t0) / 1000.0}] s wall"

test orfs-2.kitdrc {the kit's DRC (run_drc.py --no_density) of the routed, merged GDS: 0 errors} -body {
    set dbs [glob -nocomplain [file join $DRCDIR *.lyrdb]]
    if {![llength $dbs]} { error "kit DRC did not run (see $DRCDIR/run.log)" }
    set n 0; set rules {}
    foreach d $dbs {
        set r [::celab::flow::lyrdb_count $d]
        incr n [dict get $r count]; lappend rules {*}[dict get $r rules]
    }
    list $n [lsort -unique $rules]
} -result {0 {}}

test orfs-3.cells {lab cells in the routed design: the instanced shield, taps and decaps placed by the flow (antenna diodes if any), nothing else} -body {
    set m [masters [file join $RES 6_final.def]]
    # allowed: the instance, and what the flow places (taps, decap fill, antenna diodes)
    set other [lmap c [dict keys $m] {expr {$c in {celab_shield_1 celab_tap_1} || [string match celab_decap_* $c] || [string match celab_antenna_* $c] ? [continue] : $c}}]
    list [dict get $m celab_shield_1] [expr {[dict exists $m celab_tap_1] && [dict get $m celab_tap_1] > 0}] \
         [expr {[llength [lsearch -all -glob [dict keys $m] celab_decap_*]] > 0}] $other
} -result {1 1 1 {}}

test orfs-3.dontuse {the synthesised netlist has no lab cell but the instanced one (DONT_USE_CELLS)} -body {
    masters [file join $RES 1_2_yosys.v]
} -result {celab_shield_1 1}

#--- damage ------------------------------------------------------------------
test orfs-4.liberty-dontuse {without the fragment's DONT_USE_CELLS the Liberty's own dont_use (issue 12) keeps the reset-less flops off celab_glitch_1} -body {
    set w [file join $::ROOT build orfs_demo_nodu]
    file delete -force $w
    set r [orfs $w [file join $w make.log] CELAB_DONT_USE= synth]
    if {[lindex $r 0]} { error "synth failed (see [lindex $r 2])" }
    set m [masters [file join $w results ihp-sg13g2 $TOP base 1_2_yosys.v]]
    expr {[dict exists $m celab_glitch_1] ? [dict get $m celab_glitch_1] : 0}
} -result 0
test orfs-4.damage-dontuse {without DONT_USE_CELLS and without the Liberty's dont_use Yosys maps the reset-less flops to celab_glitch_1} -body {
    # a copy of the tree's views and flow with every "dont_use : true" line
    # taken out of the Liberty (CELAB_ROOT points the fragment at it)
    set fake [file join $::ROOT build orfs_demo_nodu_lib]
    file delete -force $fake
    file mkdir [file join $fake views] [file join $fake build] [file join $fake tests cases]
    file copy [file join $::ROOT flow] [file join $fake flow]
    file copy [file join $::ROOT tests cases orfs] [file join $fake tests cases orfs]
    file link -symbolic [file join $fake build gds] [file join $::ROOT build gds]
    foreach f [glob [file join $::ROOT views *]] {
        set t [slurp $f]
        if {[string match *.lib $f]} { set t [string map [list "    dont_use : true;\n" ""] $t] }
        set o [open [file join $fake views [file tail $f]] w]; puts -nonewline $o $t; close $o
    }
    set w [file join $fake work]
    set r [orfs $w [file join $fake make.log] CELAB_ROOT=$fake CELAB_DONT_USE= synth]
    if {[lindex $r 0]} { error "synth failed (see [lindex $r 2])" }
    set m [masters [file join $w results ihp-sg13g2 $TOP base 1_2_yosys.v]]
    expr {[dict exists $m celab_glitch_1] ? [dict get $m celab_glitch_1] : 0}
} -result 3

test orfs-4.damage-gds {a cell of the LEF without its GDS stops make, naming it} -body {
    set fake [file join $::ROOT build orfs_demo_fake]
    file delete -force $fake
    file mkdir [file join $fake views] [file join $fake build gds] [file join $fake flow]
    file copy [file join $::ROOT views celab13.lef] [file join $fake views]
    file copy [file join $::ROOT flow orfs.mk] [file join $fake flow]
    foreach c $need { if {$c ne "celab_shield_1"} { file copy [file join $::ROOT build gds $c.gds] [file join $fake build gds] } }
    set r [orfs [file join $fake work] [file join $fake make.log] CELAB_ROOT=$fake -n synth]
    list [lindex $r 0] [regexp {celab13: missing \S*/celab_shield_1\.gds} [slurp [lindex $r 2]]]
} -result {1 1}

cleanupTests
