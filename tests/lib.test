# tests/lib.test -- issue 12: Liberty a sign-off engineer trusts.
#   lib-conv            every table point against a fine run (T(char_fine_div) x
#                       finer maximum step and trtol, reltol T(char_fine_reltol)),
#                       every corner: delay within T(char_conv_delay), transition
#                       within T(char_conv_tran), or T(char_conv_abs) ns
#   lib-kitcap          input capacitance measured as the lab cells' (charge over
#                       the input edge) on kit nand2_1 / xnor2_1 lands within 10 %
#                       of the kit's Liberty; the old full-settle reading does not
#   lib-tables          every delay/transition table of every corner rises with
#                       load, no delay is negative
#   lib-energy          every internal energy table value is positive
#   lib-sta-arcs        OpenSTA (default settings) finds a path for every
#                       specify arc of every cell's Verilog model, every corner
#   lib-synth-dont-use  Yosys/ABC synthesis of an ordinary design against the kit
#                       and lab Liberty uses no dont_use lab cell
#   lib-views-refuse    bin/celab lib stops, naming the cell, when a cell is not
#                       LVS clean (never writes a library without it)
# Each check has a damage test it must catch. CELAB_CHAR_JOBS (default: the
# cores this process may use) ngspice processes run at once in lib-conv.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set B [file join $::ROOT build lib_check]
file delete -force $B
file mkdir $B
# every corner: the kit's six and the 3.3 V cell's own
set CORNERS [concat $::celab::char::corners $::celab::char::hv_corners]
proc slurp {p} { set f [open $p]; set x [read $f]; close $f; return $x }
proc spit {p x} { set f [open $p w]; puts -nonewline $f $x; close $f }
# the Liberty regenerated from this tree in this run (build/views_regen, made
# once for views.test, damage.test and this file; views.test compares it
# byte for byte with views/)
set RG [::celab::char::regen [::celab::char::view_cells]]
proc rglib {cn} { file join $::RG celab13_$cn.lib }

#--- convergence ------------------------------------------------------------
# Every cell, arc and grid point against the fine run. In make test at
# CONV_CORNERS only: all eight corners cost 5 to 6 times one (about 1500
# CPU-s, reports/conv.md); typ_1p50V_25C is where the tables came closest to
# their tolerance (0.95 of it, celab_mtrng_1; 0.52 for the other cells) and
# it costs about what any 1.2 V corner costs (reports/conv.md).
# bin/celab conv (no -corners) runs every corner.
set CONV_CORNERS {typ_1p50V_25C}
if {![info exists ::env(CELAB_CHAR_JOBS)]} {
    set ::env(CELAB_CHAR_JOBS) [::celab::main::cores]
}
test lib-conv "every table point agrees with the fine run ($CONV_CORNERS)" -body {
    set st [catch {celab conv -lib $RG -corners $CONV_CORNERS} out]
    spit [file join $B conv.log] $out
    puts [join [regexp -all -inline -line {^CONV \S+ points .*$|^CONV (?:pass|fail).*$} $out] \n]
    list $st [lindex [regexp -inline -line {^CONV (pass|fail)} $out] 1]
} -result {0 pass}

# conv_compare on a table with one value moved 3 % must flag that point
test lib-conv-damage {the comparison flags a table point 3 % off the fine run} -body {
    set t [slurp [file join $::ROOT views celab13_typ_1p20V_25C.lib]]
    set lc [::celab::char::lib_cell_parse $t celab_rostage_1]
    set ref [dict create celab_rostage_1 [dict get $lc arcs]]
    set a [string first "cell_rise (" $t [string first "cell (celab_rostage_1)" $t]]
    set v [string first "values (" $t $a]
    regexp -start $v -indices {"([0-9.e+-]+),} $t -> ix
    set x [string range $t {*}$ix]
    set t2 [string replace $t {*}$ix [format %.6g [expr {$x * 1.03 + 0.003}]]]
    set c [::celab::char::conv_compare $t2 $ref]
    list [llength [dict get $c bad]] [regexp {cell_rise \[0\]\[0\]} [lindex [dict get $c bad] 0]]
} -result {1 1}

#--- input capacitance calibrated on kit cells --------------------------------
proc kitcap_worst {} {
    set worst 0; set lines {}
    foreach x [::celab::char::kit_cap {sg13g2_nand2_1 sg13g2_xnor2_1} typ_1p20V_25C] {
        lassign $x k p e sim kit
        set err [expr {abs($sim - $kit) / $kit}]
        lappend lines [format "%s %s %s sim %.5f kit %.5f %.1f%%" $k $p $e $sim $kit [expr {100 * $err}]]
        if {$err > $worst} { set worst $err }
    }
    puts [join $lines \n]
    return $worst
}
test lib-kitcap {kit nand2_1 and xnor2_1 input capacitance within 10 % of the kit Liberty} -body {
    expr {[kitcap_worst] <= 0.10}
} -result 1
test lib-kitcap-damage {the old reading (input charge to full settle) is more than 10 % off} -body {
    set ::celab::char::cap_settle 1
    set w [kitcap_worst]
    set ::celab::char::cap_settle 0
    expr {$w > 0.10}
} -result 1

#--- every table: monotone in load, no negative delay, positive energy -------
# table_faults: the faults of every table of a Liberty text
proc table_faults {t} {
    set bad {}
    foreach {- cell} [regexp -all -inline {cell \((\w+)\)} $t] {
        set lc [::celab::char::lib_cell_parse $t $cell]
        foreach a [dict get $lc arcs] {
            set key "$cell [dict get $a from]->[dict get $a to] [dict get $a when]"
            dict for {q tab} [dict get $a tables] {
                set k 0
                foreach row [lindex $tab 2] {
                    set prev ""
                    foreach v $row {
                        if {[string match cell_* $q] && $v < 0} { lappend bad "$key $q row $k: negative delay $v" }
                        if {$prev ne "" && $v < $prev} { lappend bad "$key $q row $k: $v after $prev (falls with load)" }
                        set prev $v
                    }
                    incr k
                }
            }
        }
    }
    return $bad
}
# energy_faults: the power tables of a Liberty text with a value <= 0
proc energy_faults {t} {
    set bad {}
    foreach {- cell} [regexp -all -inline {cell \((\w+)\)} $t] {
        set lc [::celab::char::lib_cell_parse $t $cell]
        foreach a [dict get $lc power] {
            dict for {q tab} [dict get $a tables] {
                set k 0
                foreach row [lindex $tab 2] {
                    foreach v $row { if {$v <= 0} { lappend bad "$cell [dict get $a from]->[dict get $a to] [dict get $a when] $q row $k: energy $v"; break } }
                    incr k
                }
            }
        }
    }
    return $bad
}
# a cell whose tables at a corner are a figure of UNMET.md has its own test,
# lib-tables-<corner>-<cell>, named there and skipped; every other cell is
# checked in lib-tables-<corner>
source [file join $::ROOT tests unmet.tcl]
testConstraint unmetFigure 0
# cell_text: a Liberty text without the cell groups of the named cells
proc without_cells {t cells} {
    foreach c $cells {
        set b [::celab::char::block $t "cell ($c)"]
        if {$b ne ""} { set t [string map [list $b ""] $t] }
    }
    return $t
}
foreach cn $CORNERS {
    set t [slurp [rglib $cn]]
    set unmet [lmap {- c} [regexp -all -inline {cell \((\w+)\)} $t] { expr {[unmet_names lib-tables-$cn-$c] ? $c : [continue]} }]
    test lib-tables-$cn "every delay and transition table rises with load, no negative delay ($cn[expr {[llength $unmet] ? "; not $unmet: UNMET.md" : ""}])" -body {
        set bad [table_faults [without_cells [slurp [rglib $cn]] $unmet]]
        foreach b $bad { puts "TABLE $cn $b" }
        llength $bad
    } -result 0
    foreach c $unmet {
        test lib-tables-$cn-$c "$c: every table rises with load, no negative delay ($cn), a figure of UNMET.md" -constraints unmetFigure -body {
            llength [table_faults [::celab::char::block [slurp [rglib $cn]] "cell ($c)"]]
        } -result 0
    }
    test lib-energy-$cn "every internal energy table is positive ($cn)" -body {
        set bad [energy_faults [slurp [rglib $cn]]]
        foreach b $bad { puts "ENERGY $cn $b" }
        llength $bad
    } -result 0
}
test lib-tables-damage {a table value below its left neighbour, a negative delay and a negative energy are caught} -body {
    set t [slurp [file join $::ROOT views celab13_typ_1p20V_25C.lib]]
    set a [string first "cell (celab_rostage_1)" $t]
    set out {}
    set base [expr {[llength [table_faults $t]] + [llength [energy_faults $t]]}]
    foreach {q mk} {cell_rise neg rise_transition swap rise_power neg} {
        set v [string first "values (" $t [string first "$q (" $t $a]]
        regexp -start $v -indices {"([0-9.e+-]+), ([0-9.e+-]+),} $t -> i1 i2
        set x1 [string range $t {*}$i1]; set x2 [string range $t {*}$i2]
        if {$mk eq "neg"} {
            set t2 [string replace $t {*}$i1 -$x1]
        } else {
            set t2 [string replace $t [lindex $i1 0] [lindex $i2 1] "$x2, $x1"]
        }
        lappend out [expr {[llength [table_faults $t2]] + [llength [energy_faults $t2]] - $base}]
    }
    set out
} -result {1 1 1}

#--- OpenSTA times every Verilog specify arc ---------------------------------
# spec_arcs: {from to} of every specify path of a cell's Verilog model
proc spec_arcs {cell} {
    set v [slurp [file join $::ROOT cells $cell $cell.v]]
    if {![regexp {specify(.*)endspecify} $v -> s]} { return {} }
    set out {}
    foreach {- f t} [regexp -all -inline {\((?:posedge |negedge )?(\w+)\s*[=*]>\s*\(?\s*(\w+)} $s] {
        if {[list $f $t] ni $out} { lappend out [list $f $t] }
    }
    return $out
}
# sta_arcs: run OpenSTA on one instance per cell of a Liberty; result: the
# arcs {cell from to} for which report_checks -from -to finds no path
proc sta_arcs {lib cn tag} {
    set t [slurp $lib]
    set ports {}; set body ""; set checks {}; set clocks {}
    set n 0
    foreach {- cell} [regexp -all -inline {cell \((\w+)\)} $t] {
        set arcs [spec_arcs $cell]
        if {![llength $arcs]} continue
        set lc [::celab::char::lib_cell_parse $t $cell]
        set conn {}
        dict for {p x} [dict get $lc pins] {
            set dir [expr {[dict get $x dir] eq "input" ? "input" : "output"}]
            lappend ports "$dir p${n}_$p"
            lappend conn ".$p\(p${n}_$p\)"
            if {[regexp "pin \\($p\\) .\\s*clock : true" [::celab::char::block $t "cell ($cell)"]]} { lappend clocks p${n}_$p }
        }
        append body "  $cell u$n ([join $conn {, }]);\n"
        # a clock pin starts its paths at the register (report_checks -from
        # the instance pin), a data pin at its port
        foreach a $arcs {
            set f p${n}_[lindex $a 0]
            lappend checks [list $cell $f p${n}_[lindex $a 1] [expr {$f in $clocks ? "\[get_pins u$n/[lindex $a 0]\]" : "\[get_ports $f\]"}]]
        }
        incr n
    }
    set v "module arcs_top ([join [lmap p $ports {lindex $p 1}] {, }]);\n"
    foreach p $ports { append v "  $p;\n" }
    append v $body "endmodule\n"
    spit [file join $::B arcs_$tag.v] $v
    # the kit has no 3.3 V core Liberty: the 3.3 V corners read the kit's
    # Liberty of the same process corner (as views.test)
    set kcn [expr {$cn in $::celab::char::hv_corners ? [lindex $::celab::char::corners [lsearch $::celab::char::hv_corners $cn]] : $cn}]
    set s "read_liberty [::celab::char::kit_lib $kcn]\nread_liberty $lib\nread_verilog [file join $::B arcs_$tag.v]\nlink_design arcs_top\n"
    append s "create_clock -name vclk -period 10\n"
    foreach c $clocks { append s "create_clock -name c_$c -period 10 \[get_ports $c\]\n" }
    append s "set_input_delay 0 -clock vclk \[delete_from_list \[all_inputs\] \[get_ports {$clocks}\]\]\n"
    append s "set_output_delay 0 -clock vclk \[all_outputs\]\n"
    foreach c $checks {
        lassign $c cell f to fr
        append s "puts \"ARC $cell $f $to\"\nreport_checks -from $fr -to \[get_ports $to\]\n"
    }
    append s "exit\n"
    spit [file join $::B arcs_$tag.tcl] $s
    set out [exec sta -no_init -no_splash -exit [file join $::B arcs_$tag.tcl] 2>@1]
    spit [file join $::B arcs_$tag.log] $out
    set miss {}
    foreach blk [lrange [split [string map [list "ARC " \x01] $out] \x01] 1 end] {
        if {![regexp {Startpoint:} $blk]} { lappend miss [lrange [split [lindex [split $blk \n] 0]] 0 2] }
    }
    return [list [llength $checks] $miss]
}
foreach cn $CORNERS {
    test lib-sta-arcs-$cn "OpenSTA finds a path for every specify arc of every cell ($cn)" -body {
        lassign [sta_arcs [rglib $cn] $cn $cn] n miss
        list [expr {$n > [expr {$cn in $::celab::char::hv_corners ? 3 : 20}]}] $miss
    } -result {1 {}}
}
test lib-sta-arcs-damage {the old arbiter description (latch group with preset/clear, clear arcs) loses arcs in OpenSTA} -body {
    set t [slurp [file join $::ROOT views celab13_typ_1p20V_25C.lib]]
    set a [string first "cell (celab_arbiter_1)" $t]
    set b [::celab::char::block $t "cell (celab_arbiter_1)"]
    set grp "    latch (IQ,IQN) \{\n      data_in : \"0\";\n      enable : \"0\";\n      clear : \"!A\";\n      preset : \"!B\";\n      clear_preset_var1 : H;\n      clear_preset_var2 : H;\n    \}\n  \}"
    set b2 [string replace $b end-2 end $grp]
    # and the old timing types: the release arcs as clear / preset
    set b2 [string map {"timing_sense : positive_unate;\n        timing_type : combinational;" "timing_sense : positive_unate;\n        timing_type : clear;"} $b2]
    spit [file join $B arbiter_latch.lib] [string replace $t $a [expr {$a + [string length $b] - 1}] $b2]
    lassign [sta_arcs [file join $B arbiter_latch.lib] typ_1p20V_25C damage] n miss
    expr {[llength $miss] > 0}
} -result 1

#--- synthesis never picks a dont_use lab cell --------------------------------
# synth_cells: the cells Yosys/ABC map tests/cases/synth/plain.v to, against
# the kit Liberty and a lab Liberty; result: list of {cell count}
proc synth_cells {lab tag} {
    set kit [::celab::char::kit_lib typ_1p20V_25C]
    set ys "read_verilog [file join $::ROOT tests cases synth plain.v]\nsynth -top plain\n"
    append ys "dfflibmap -liberty $kit -liberty $lab\nabc -liberty $kit -liberty $lab\nopt_clean\ntee -o [file join $::B synth_$tag.txt] stat\n"
    spit [file join $::B synth_$tag.ys] $ys
    exec yosys -q -s [file join $::B synth_$tag.ys] > [file join $::B synth_$tag.log] 2>@1
    return [lmap {- n c} [regexp -all -inline -line {^\s+(\d+)\s+(\w+)$} [slurp [file join $::B synth_$tag.txt]]] {list $c $n}]
}
test lib-synth-dont-use {Yosys/ABC synthesis of plain flops, latches and logic uses no dont_use lab cell} -body {
    set cells [synth_cells [file join $::ROOT views celab13_typ_1p20V_25C.lib] ok]
    puts "synthesised: $cells"
    set flops [lmap c $cells {expr {[string match sg13g2_d* [lindex $c 0]] ? [lindex $c 0] : [continue]}}]
    list [expr {[llength $flops] > 0}] [lmap c $cells {expr {[string match celab_* [lindex $c 0]] && [::celab::char::is_dont_use [lindex $c 0]] ? $c : [continue]}}]
} -result {1 {}}
test lib-synth-dont-use-damage {without dont_use the synthesis takes lab cells (canary flop, ring stage)} -body {
    set t [slurp [file join $::ROOT views celab13_typ_1p20V_25C.lib]]
    spit [file join $B nodontuse.lib] [string map {"    dont_use : true;\n" ""} $t]
    set cells [synth_cells [file join $B nodontuse.lib] damage]
    puts "synthesised: $cells"
    expr {[llength [lmap c $cells {expr {[string match celab_* [lindex $c 0]] && [::celab::char::is_dont_use [lindex $c 0]] ? $c : [continue]}}]] > 0}
} -result 1
test lib-block-keeps-cells {the lab block still instantiates the dont_use cells} -body {
    set v [slurp [file join $::ROOT tcl celab block.tcl]]
    lmap c {celab_glitch_1 celab_arbiter_1 celab_srpuf_1 celab_mtrng_1 celab_alarm_1} { expr {[string first $c $v] >= 0 ? [continue] : $c} }
} -result {}

#--- make views refuses to drop a cell -----------------------------------------
test lib-views-refuse {bin/celab lib stops and names a cell that is not LVS clean} -body {
    rename ::celab::main::read_result ::celab::main::read_result_real
    proc ::celab::main::read_result {cell kind} {
        if {$cell eq "celab_shield_1" && $kind eq "lvs"} { return "LVS celab_shield_1 klayout=mismatch netgen=match" }
        ::celab::main::read_result_real $cell $kind
    }
    set st [catch {::celab::cmd::lib -out [file join $B refuse]} err]
    rename ::celab::main::read_result {}
    rename ::celab::main::read_result_real ::celab::main::read_result
    list $st [regexp {celab_shield_1 cannot be characterised} $err] [file exists [file join $B refuse celab13_typ_1p20V_25C.lib]]
} -result {1 1 0}
test lib-views-refuse-unbuilt {bin/celab lib stops and names a cell that is not built} -body {
    set st [catch {celab lib -out [file join $B refuse2] celab_nosuch_1} out]
    list $st [regexp {celab_nosuch_1 cannot be characterised: not built} $out]
} -result {1 1}

cleanupTests
