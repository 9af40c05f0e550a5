# tests/orfs_antenna.test -- issue 13 item 3: celab_antenna_1 as the diode
# cell of OpenROAD's antenna repair, beside the kit's sg13g2_antennanp.
# A design of its own (tests/cases/orfs_antenna: four d inputs on the west
# edge, each driving one flop D pin at the east edge, routed on Metal2-Metal3)
# goes through OpenROAD-flow-scripts with flow/orfs.mk twice: with the
# platform's diode (OpenROAD's choice, sg13g2_antennanp) and with
# CELAB_DIODE=celab_antenna_1 (flow/diode.tcl). Each run must: find antenna
# violations in global routing, insert diodes (counted in the logs and in the
# DEF, every one of the expected master, each on a net), end with 0 antenna
# violations after global and detailed routing, and its merged GDS must give
# 0 errors in the kit's run_drc.py --antenna --no_density (no rule switched
# off), the run complete (checks/kitdrc.py incomplete).
# Damage: the platform run judged as a celab_antenna_1 run (wrong master);
# the celab_antenna_1 run's GDS without its diodes (checks/drop_instances.py)
# through the kit's antenna deck (Ant.b errors). With CELAB_ANT_PINS set to
# tests/cases/orfs_antenna/pins_short.tcl (short nets) the runs insert no
# diode and orfs_antenna-2.* fail.
# Needs FLOW_HOME (ORFS), the kit, views/ and build/gds (built when missing).
# Cores: CELAB_ORFS_CORES (default 2).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set CFG [file join $::ROOT tests cases orfs_antenna config.mk]
set TOP celab_ant_demo
set BASE [file join $::ROOT build orfs_antenna]
set CORES [expr {[info exists ::env(CELAB_ORFS_CORES)] ? $::env(CELAB_ORFS_CORES) : 2}]
set KITDRC [file join [::celab::main::pdk] libs.tech klayout tech drc run_drc.py]
# the runs: name -> {expected diode master, extra make arguments}
set RUNS [dict create \
    kit  [list sg13g2_antennanp {}] \
    lab  [list celab_antenna_1 {CELAB_DIODE=celab_antenna_1}]]

proc slurp {p} { set f [open $p]; set x [read $f]; close $f; return $x }

#-----------------------------------------------------------------------
# orfs_run: ORFS on the case, one run folder
#   work   WORK_HOME
#   args   extra make arguments
# result: {exit-status wall-seconds}
#-----------------------------------------------------------------------
proc orfs_run {work args} {
    file delete -force $work
    file mkdir $work
    set t0 [clock milliseconds]
    set st [catch {exec {*}$::celab::main::uncapped make -C $::env(FLOW_HOME) DESIGN_CONFIG=$::CFG \
                       WORK_HOME=$work NUM_CORES=$::CORES {*}$args >& [file join $work make.log]}]
    return [list $st [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

#-----------------------------------------------------------------------
# kit_drc: the kit's run_drc.py on a GDS, no rule switched off
#   gds dir   layout, run folder
#   opts      run_drc.py options (--antenna --no_density for the runs)
# One process (--mp=1): 33 s CPU on this design, against 96 to 116 s with
# --mp=2, where every rule table's process reads the layout again.
# result: dict count <errors> rules <rules with errors> incomplete <why or "">
#         seconds <wall>
#-----------------------------------------------------------------------
proc kit_drc {gds dir opts} {
    file delete -force $dir
    file mkdir $dir
    set t0 [clock milliseconds]
    catch {exec $::env(PYTHON_EXE) $::KITDRC --path=$gds --topcell=$::TOP {*}$opts --mp=1 \
               --run_dir=$dir >& [file join $dir run.log]}
    set n 0; set rules {}
    foreach d [glob -nocomplain [file join $dir *.lyrdb]] {
        set r [::celab::flow::lyrdb_count $d]
        incr n [dict get $r count]; lappend rules {*}[dict get $r rules]
    }
    set why [::celab::main::drc_incomplete $dir]
    if {![llength [glob -nocomplain [file join $dir *.lyrdb]]] && $why eq ""} { set why "no report" }
    return [dict create count $n rules [lsort -unique $rules] incomplete $why \
                seconds [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

#-----------------------------------------------------------------------
# diode_masters: the CORE ANTENNACELL masters of the kit's and the lab's LEF
# result: list of master names
#-----------------------------------------------------------------------
proc diode_masters {} {
    set r {}
    foreach lef [list [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lef sg13g2_stdcell.lef] \
                     [file join $::ROOT views celab13.lef]] {
        foreach {- m} [regexp -all -inline {MACRO (\w+)\s+CLASS CORE ANTENNACELL} [slurp $lef]] { lappend r $m }
    }
    return $r
}

#-----------------------------------------------------------------------
# facts: what one run did about antennas, read from its logs and DEF
#   work   WORK_HOME of the run
# result: dict found <violations global routing found before repair>
#   grt_after <after its repair> drt_after <net violations of the last check
#   after detailed routing> inserted <diodes the logs say were inserted>
#   def <dict master -> diode instances in 6_final.def> unconnected <diodes
#   whose pin is on no net>
#-----------------------------------------------------------------------
proc facts {work} {
    set logs [file join $work logs ihp-sg13g2 $::TOP base]
    set grt [slurp [file join $logs 5_1_grt.log]]
    set drt [slurp [file join $logs 5_2_route.log]]
    set v [regexp -all -inline {GRT-0012\] Found (\d+) antenna violations} $grt]
    set a [regexp -all -inline {ANT-0002\] Found (\d+) net violations} $drt]
    set ins 0
    foreach {- n} [regexp -all -inline {GRT-0015\] Inserted (\d+) diodes} "$grt\n$drt"] { incr ins $n }
    set def [slurp [file join $work results ihp-sg13g2 $::TOP base 6_final.def]]
    set masters [diode_masters]
    set d [dict create]; set loose 0
    foreach {- inst m} [regexp -all -inline -line {^\s*- (\S+) (\w+) \+} $def] {
        if {$m ni $masters} continue
        dict incr d $m
        # NETS: "( <inst> <pin> )"
        if {[string first "( $inst " $def] < 0} { incr loose }
    }
    return [dict create found [expr {[llength $v] ? [lindex $v 1] : ""}] \
                grt_after [expr {[llength $v] ? [lindex $v end] : ""}] \
                drt_after [expr {[llength $a] ? [lindex $a end] : ""}] \
                inserted $ins def $d unconnected $loose]
}

#-----------------------------------------------------------------------
# verdict: what is wrong with a run for the expected diode master
#   f        facts of the run
#   master   the diode cell the run was to insert
#   drc      kit_drc result of its merged GDS
# result: list of problems (empty: the run shows the diode cell working)
#-----------------------------------------------------------------------
proc verdict {f master drc} {
    set bad {}
    if {![string is integer -strict [dict get $f found]] || [dict get $f found] == 0} {
        lappend bad "global routing reported no antenna violation to repair (GRT-0012)"
    }
    set n [tcl::mathop::+ 0 {*}[dict values [dict get $f def]]]
    if {[dict get $f inserted] == 0 || $n == 0} { lappend bad "no diode inserted" }
    if {$n != [dict get $f inserted]} { lappend bad "DEF has $n diodes, the logs say [dict get $f inserted]" }
    foreach m [dict keys [dict get $f def]] {
        if {$m ne $master} { lappend bad "[dict get $f def $m] diodes of $m, not $master" }
    }
    if {[dict get $f unconnected]} { lappend bad "[dict get $f unconnected] diodes on no net" }
    foreach k {grt_after drt_after} {
        if {[dict get $f $k] ne "0"} { lappend bad "$k: [dict get $f $k] antenna violations" }
    }
    if {[dict get $drc incomplete] ne ""} { lappend bad "kit DRC incomplete: [dict get $drc incomplete]" }
    if {[dict get $drc count]} { lappend bad "kit DRC: [dict get $drc count] errors ([dict get $drc rules])" }
    return $bad
}

# the cells' GDS (flow/orfs.mk stops when one is missing)
set need [regexp -all -inline -line {^MACRO (celab_\w+)} [slurp [file join $::ROOT views celab13.lef]]]
set need [lmap {- c} $need { expr {[file exists [file join $::ROOT build gds $c.gds]] ? [continue] : $c} }]
if {[llength $need]} { celab build {*}$need }

# the two runs: ORFS, then the kit DRC with its antenna deck
set RES {}
dict for {name spec} $RUNS {
    lassign $spec master margs
    set work [file join $BASE $name]
    lassign [orfs_run $work {*}$margs] st sec
    set gds [file join $work results ihp-sg13g2 $TOP base 6_final.gds]
    set drc [expr {$st == 0 ? [kit_drc $gds [file join $work kit_drc] {--antenna --no_density}]
                            : [dict create count 0 rules {} incomplete "no GDS" seconds 0]}]
    set f [expr {$st == 0 ? [facts $work] : {}}]
    dict set RES $name [dict create status $st facts $f drc $drc]
    set msg "orfs_antenna $name: ORFS exit $st, $sec s"
    if {$st == 0} {
        append msg "; violations found [dict get $f found], diodes [dict get $f def] (logs: [dict get $f inserted])"
        append msg ", after repair grt [dict get $f grt_after] drt [dict get $f drt_after]"
    }
    puts "$msg; kit DRC --antenna [dict get $drc count] errors [dict get $drc rules] [dict get $drc incomplete] ([dict get $drc seconds] s)"
}

foreach name [dict keys $RUNS] {
    set master [lindex [dict get $RUNS $name] 0]
    test orfs_antenna-1.$name "ORFS routes the case with diode $master to a final GDS" -body {
        dict get $RES $name status
    } -result 0
    test orfs_antenna-2.$name "antenna violations found, repaired with $master diodes only, 0 left, kit DRC --antenna clean" -body {
        if {[dict get $RES $name status]} { error "ORFS failed (see [file join $BASE $name make.log])" }
        verdict [dict get $RES $name facts] $master [dict get $RES $name drc]
    } -result {}
}

#--- damage ------------------------------------------------------------------
test orfs_antenna-3.damage-master {the platform run judged as a celab_antenna_1 run: wrong master} -body {
    set r [dict get $RES kit]
    if {[dict get $r status]} { error "no platform run" }
    set v [verdict [dict get $r facts] celab_antenna_1 [dict get $r drc]]
    list [llength $v] [regexp {\d+ diodes of sg13g2_antennanp, not celab_antenna_1} [lindex $v 0]]
} -result {1 1}

test orfs_antenna-3.damage-nodiode {the celab_antenna_1 run's GDS without its diodes: the kit's antenna deck finds Ant.b errors} -body {
    set w [file join $BASE lab]
    if {[dict get $RES lab status]} { error "no celab_antenna_1 run" }
    set bad [file join $BASE nodiode.gds]
    file delete $bad
    exec $::env(PYTHON_EXE) [file join $::ROOT checks drop_instances.py] \
        [file join $w results ihp-sg13g2 $TOP base 6_final.gds] $TOP celab_antenna_1 $bad
    # the antenna deck alone (3 s): the layout is otherwise the clean run's
    set drc [kit_drc $bad [file join $BASE nodiode_drc] --antenna_only]
    set v [verdict [dict get $RES lab facts] celab_antenna_1 $drc]
    list [dict get $drc incomplete] [expr {[dict get $drc count] > 0}] \
         [lsort -unique [lmap r [dict get $drc rules] {regsub {_.*} $r {}}]] [llength $v]
} -result {{} 1 Ant.b 1}

cleanupTests
