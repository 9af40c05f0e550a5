# tests/lab0.test -- lab 0 for every cell in cells/: kit DRC, template check,
# LVS in both engines, abutment with kit cells, tap reach, benches, and damaged
# copies that each check must fail.
#
# The slow runs come first: LVS (~5 s a cell) one a core, and one batched kit
# DRC (checks/batchdrc.py) of every cell alone, in its abutment array and with
# its spacing damage; the tests then read their results. A cell is rebuilt only when its GDS is older
# than its sources, and a DRC/LVS result line saved by bin/celab after the GDS
# was written is reused; LAB0_FRESH=1 rebuilds and re-runs all.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set PY $::env(PYTHON_EXE)
set B  [file join $::ROOT build]

# line: the first line of text matching a regexp, or ""
proc line {text re} {
    foreach l [split $text \n] { if {[regexp $re $l]} { return $l } }
    return ""
}

#--- build every cell whose GDS is older than its sources (as the Makefile);
#    LAB0_FRESH=1 in the environment rebuilds and re-runs everything
set CELLS [cells]
set t0 [clock seconds]
set FRESH [expr {[info exists ::env(LAB0_FRESH)] && $::env(LAB0_FRESH)}]
proc stale {c} {
    set g [file join $::ROOT build gds $c.gds]
    if {$::FRESH || ![file exists $g]} { return 1 }
    foreach s [list [file join $::ROOT cells $c $c.tcl] [file join $::ROOT tcl celab util.tcl] [file join $::ROOT tech celab.tcl]] {
        if {[file exists $s] && [file mtime $s] > [file mtime $g]} { return 1 }
    }
    return 0
}
set tobuild [lmap c $CELLS { expr {[stale $c] ? $c : [continue]} }]
set build_err 0
if {[llength $tobuild]} { set build_err [catch {celab build {*}$tobuild} build_out] }
test lab0-build {every cell in cells/ builds} -body {
    list $build_err [lmap c $CELLS { file exists [file join $B gds $c.gds] }]
} -result [list 0 [lrepeat [llength $CELLS] 1]]

# fresh: a saved result line of bin/celab drc/lvs newer than the GDS (and the CDL)
proc fresh {c kind} {
    if {$::FRESH} { return "" }
    set r [file join $::ROOT build result $c.$kind]
    set g [file join $::ROOT build gds $c.gds]
    set cdl [file join $::ROOT cells $c $c.cdl]
    if {![file exists $r] || [file mtime $r] < [file mtime $g]} { return "" }
    if {$kind eq "lvs" && [file exists $cdl] && [file mtime $cdl] > [file mtime $r]} { return "" }
    set f [open $r]; set x [string trim [read $f]]; close $f
    return $x
}

#--- tap reach: sweep (about 3 min) only when the tap or its tapless source
#    changed since build/tap_reach.txt was measured (geometry digest)
set reach [file join $B tap_reach.txt]
set dig [exec $PY [file join $::ROOT checks tap_reach.py] --digest]
set old ""
if {[file exists $reach]} { set f [open $reach]; regexp {DIGEST (\S+)} [read $f] -> old; close $f }
if {$old ne $dig} {
    catch {exec $PY [file join $::ROOT checks tap_reach.py] 2>@1} sweep_out
}
set PASS_N ""
set REACH ""
if {[file exists $reach]} {
    set f [open $reach]; set rtext [read $f]; close $f
    regexp {TAPREACH pass_n=(\d+) tap_to_tap_um=([0-9.]+)} $rtext -> PASS_N REACH
}

#--- the slow runs: LVS in parallel, every kit DRC in one batch -----------
# (each cell alone, in its abutment array, and its spacing damage: a Metal1
#  gap cut below M1.b by checks/damage_gds.py)
set jobs [dict create]
set djobs {}
foreach c $CELLS {
    if {[set x [fresh $c lvs]] ne ""} { set CACHED(lvs,$c) [list 0 $x] } else {
        dict set jobs lvs,$c [list tclsh $::CELAB lvs $c]
    }
    set dg [file join $B lab0dmg spacing $c.gds]
    file mkdir [file dirname $dg]
    dict set jobs sp,$c [list $PY [file join $::ROOT checks damage_gds.py] spacing [file join $B gds $c.gds] $c $dg]
    lappend djobs [list drc,$c alone [file join $B gds $c.gds] $c] [list abut,$c abut [file join $B gds $c.gds] $c] \
                  [list sp,$c alone $dg $c]
}
if {$PASS_N ne ""} {
    dict set jobs taprow [list $PY [file join $::ROOT checks tap_reach.py] --verify $PASS_N]
}
set R [::celab::main::pool $jobs]
foreach k [array names CACHED] { dict set R $k $CACHED($k) }
set D [::celab::main::drc_batch $djobs [file join $B lab0drc]]
puts "lab0: [dict size $jobs] runs ([array size CACHED] LVS results reused) and one batched DRC of [llength $djobs] layouts in [expr {[clock seconds] - $t0}] s"
# drcline: a batched DRC result as "<what> <cell> <count> <rules>"
proc drcline {what key c} {
    set r [dict get $::D $key]
    return [string trim "$what $c [dict get $r count] [join [dict get $r rules] ,]"]
}

#--- per cell ----------------------------------------------------------
foreach c $CELLS {
    test lab0-drc-$c "$c: kit DRC 0 errors" -body {
        drcline DRC drc,$c $c
    } -result "DRC $c 0"

    test lab0-template-$c "$c: template check passes" -body {
        set r [::celab::checks::template [file join $B gds $c.gds] $c]
        list [dict get $r ok] [dict get $r fails]
    } -result {1 {}}

    # a 3.3 V cell (T(hv_cells)) is arrayed with itself only (checks/abut.py)
    set with [expr {$c in $::celab::T(hv_cells) ? "itself only, 3.3 V rows" : "kit inv_1/nand2_1"}]
    test lab0-abut-$c "$c: abutment array with $with (N, FS, FN, S rows) 0 errors" -body {
        drcline ABUT abut,$c $c
    } -result "ABUT $c 0"

    # LVS: a cell whose Magic extraction has devices must match in both
    # engines; a cell without devices (the tap) is not checked by either:
    # that is asserted as such (the tap is proven by DRC, template, bench)
    set ext [file join $B ext $c $c.spice]
    set ndev -1
    if {[file exists $ext]} {
        set f [open $ext]; set ndev [llength [regexp -all -inline -line {^X\S*\s.*(?:sg13_\S+|\mdp?antenna\M)} [read $f]]]; close $f
    }
    if {$ndev != 0} {
        test lab0-lvs-$c "$c: LVS matches in KLayout and netgen" -body {
            lassign [dict get $R lvs,$c] st out
            line $out {^LVS }
        } -result "LVS $c klayout=match netgen=match"
    } else {
        test lab0-lvs-$c "$c: no devices: both LVS engines check nothing (said, not counted as a match)" -body {
            set f [open [file join $B lvs $c netgen netgen.out]]; set ng [read $f]; close $f
            set f [open [file join $B lvs $c klayout ${c}_extracted.cir]]; set kl [read $f]; close $f
            list [regexp {no elements.*Not checked} $ng] \
                 [llength [regexp -all -inline -line {^[MXmx]} $kl]] [llength [regexp -all -inline -line {^\.SUBCKT} $kl]]
        } -result {1 0 0}
    }

    test lab0-dmg-spacing-$c "$c: a Metal1 gap cut below M1.b is caught by the kit DRC" -body {
        lassign [dict get $R sp,$c] st out
        list [regexp {DAMAGE spacing} $out] [regexp {^DRC \S+ [1-9]\d* .*M1\.b} [drcline DRC sp,$c $c]]
    } -result {1 1}

    # template damages: each made from the built GDS, each must fail with its reason
    set base [::celab::checks::template [file join $B gds $c.gds] $c]
    set tapless [regexp { tapless} [dict get $base out]]
    foreach {kind re} {
        rail_narrow     {^FAIL VDD rail: Metal1 does not cover}
        notie           {^FAIL ptap tie: no Cont}
        width_offgrid   {^FAIL boundary: width [0-9.]+ um is not a multiple of site_w}
        nwell_moved     {^FAIL NWell: }
        psd_strip       {^FAIL pSD: tie strip .* not covered}
        vertex_offgrid  {^FAIL grid: }
        pin_outside     {^FAIL pins: 8/2 pin shape outside}
        no_vdd_label    {^FAIL pins: no VDD label}
        thkox           {^FAIL ThickGateOx: }
    } {
        # a tapless cell has no tie to remove
        if {$kind eq "notie" && $tapless} { continue }
        test lab0-dmg-$kind-$c "$c: template check fails a $kind copy with the right reason" -body {
            set out [file join $B lab0dmg $kind $c.gds]
            exec $PY [file join $::ROOT checks damage_template.py] $kind [file join $B gds $c.gds] $c $out
            set r [::celab::checks::template $out $c]
            list [dict get $r ok] [expr {[lsearch -regexp [dict get $r fails] $re] >= 0}]
        } -result {0 1}
    }
}

#--- tapless cells are flagged, not failed ---------------------------------
test lab0-tapless-flag {a cell without ties passes the template check flagged "tapless"} -body {
    set g [file join $B tapreach tapless.gds]
    if {![file exists $g]} { exec $PY [file join $::ROOT checks tap_reach.py] --row 1 }
    set r [::celab::checks::template $g celab_tapless]
    list [dict get $r ok] [regexp {TEMPLATE celab_tapless pass sites=\d+ tapless} [dict get $r out]]
} -result {1 1}

#--- tap row ---------------------------------------------------------------
test lab0-tapreach-measured {the tap reach was measured: a passing and a failing (LU only) row} -body {
    list [expr {$PASS_N ne ""}] [regexp {fail_rules=LU\.[ab]} $rtext]
} -result {1 1}

test lab0-taprow {tap | n tapless | tap passes at the measured n and fails (LU.a/LU.b only) at n+1} -body {
    lassign [dict get $R taprow] st out
    list $st [regexp -line "^RUN n=$PASS_N .* errors=0 \$" $out] \
         [regexp -line "^RUN n=[expr {$PASS_N + 1}] .* errors=\[1-9\]\\d* LU\\.\[ab\]:\\d+(,LU\\.\[ab\]:\\d+)?\$" $out]
} -result {0 1 1}

test lab0-tap-handout {cells/celab_tap_1/reference.md states the measured tap reach} -body {
    set f [open [file join $::ROOT cells celab_tap_1 reference.md]]; set h [read $f]; close $f
    regexp "\\*\\*[format %.2f $REACH] um\\*\\*" $h
} -result 1

#--- benches -----------------------------------------------------------------
# each lab decap against the kit decap of its width
foreach {dc kdc} {celab_decap_1 sg13g2_decap_4 celab_decap_4 sg13g2_decap_4 celab_decap_8 sg13g2_decap_8} {
    if {$dc ni $CELLS} continue
    set suf [expr {$dc eq "celab_decap_1" ? "" : "-[lindex [split $dc _] end]"}]
    test lab0-bench-decap$suf "$dc: C per site and leakage per site against the kit $kdc within the bounds" -body {
        set out [celab bench $dc]
        set l [line $out {^BENCH }]
        list [regexp "c_ff_per_site=\[0-9.\]+ .*kit=$kdc .*kit_c_ff_per_site=\[0-9.\]+" $l] \
             [llength [regexp -all -inline -line {^PASS decap} $out]] [regexp -line {^FAIL} $out]
    } -result {1 2 0}

    test lab0-decap-handout$suf "cells/$dc/reference.md states the measured C per site" -body {
        set f [open [file join $B bench $dc result.txt]]; set r [read $f]; close $f
        regexp {c_ff_per_site=([0-9.]+)} $r -> cps
        regexp {kit_c_ff_per_site=([0-9.]+)} $r -> kps
        set f [open [file join $::ROOT cells $dc reference.md]]; set h [read $f]; close $f
        list [regexp "\\*\\*$cps fF\\*\\*" $h] [regexp "$kps fF" $h]
    } -result {1 1}
}

test lab0-bench-tap {tap: no element between the rails, wells tied in a row, row current = decap current} -body {
    set out [celab bench celab_tap_1]
    list [llength [regexp -all -inline -line {^PASS } $out]] [regexp -line {^FAIL} $out] \
         [regexp {tied=yes} $out]
} -result {4 0 1}

#--- docs ------------------------------------------------------------------
test lab0-doc {docs/lab0.md generator lists every template value of tech/celab.tcl} -body {
    set out [file join $B lab0dmg lab0.md]
    exec python3 [file join $::ROOT checks lab0_doc.py] --out $out
    set f [open $out]; set d [read $f]; close $f
    set missing {}
    foreach n [array names ::celab::T] { if {![string match "*| `$n` |*" $d]} { lappend missing $n } }
    set missing
} -result {}

test lab0-png {checks/png.py draws a cell with klayout -zz} -body {
    set png [file join $B png celab_tap_1.png]
    file delete -force $png
    exec python3 [file join $::ROOT checks png.py] [file join $B gds celab_tap_1.gds] celab_tap_1 $png 200
    expr {[file exists $png] && [file size $png] > 1000}
} -result 1

#--- LVS sees device sizes -----------------------------------------------------
# A reference schematic whose only change is one gate length (0.13 -> 0.50 um)
# must fail in both engines: netgen prints "Circuits match uniquely" beside its
# property errors, and that is a mismatch here.
test lab0-lvs-length {a changed gate length fails KLayout and netgen LVS} -body {
    set c celab_rostage_1
    set d [file join $B lab0lvsl]; file delete -force $d; file mkdir $d
    set f [open [file join $::ROOT cells $c $c.cdl]]; set t [read $f]; close $f
    set t [regsub {(MN0 [^\n]* l=)130\.00n} $t {\1500.00n}]
    set cdl [file join $d $c.cdl]
    set f [open $cdl w]; puts -nonewline $f $t; close $f
    set k [::celab::main::lvs_klayout [file join $B gds $c.gds] $cdl $c [file join $d klayout]]
    set sp [file join $B ext $c $c.spice]   ;# made by make test's LVS step
    if {![file exists $sp]} { set sp [dict get [::celab::main::extract $c] lvs] }
    set g [::celab::main::lvs_netgen $sp $cdl $c [file join $d netgen]]
    list [string match "*l=500.00n*" $t] [dict get $k match] [dict get $g match] [dict get $g reason]
} -result {1 0 0 {device sizes differ (netgen property errors)}}

#--- make's table ------------------------------------------------------------
# The table make prints reads build/result/<cell>.grade; a reference that does
# not grade pass is named and makes `celab table` (and so `make`) exit 1.
test lab0-table {the table names a reference that fails and says how many pass} -setup {
    set keep $::celab::main::root
    set ::celab::main::root [file join $B lab0table]
    file delete -force $::celab::main::root
    file mkdir [file join $::celab::main::root build result]
    foreach {c g} {celab_a pass celab_b fail} {
        set f [open [file join $::celab::main::root build result $c.grade] w]
        puts $f "GRADE $c $g sites=4 ref=4"; close $f
    }
} -body {
    set out [::celab::main::table {celab_a celab_b celab_c}]
    set f [open [file join $::celab::main::root build table.md]]; set md [read $f]; close $f
    list $out [regexp -line {^1 of 3 staff references grade pass: not celab_b, celab_c$} $md]
} -cleanup {
    set ::celab::main::root $keep
} -output {*} -match glob -result {2 1}

puts "lab0: [expr {[clock seconds] - $t0}] s"
cleanupTests
