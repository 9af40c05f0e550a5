# tcl/celab/block.tcl -- the lab cells used in logic (issue 7): synthesis of
# flow/celab_cr8x8.v with flow/celab_techmap.v, RTL vs gate-level simulation,
# the area table flow/area.md, and the OpenROAD-flow-scripts run of the block.
#
#   celab flow synth [lab|kit]   Yosys -> build/flow/celab_cr8x8_gl.v (lab cells)
#                                and build/flow/celab_cr8x8_kit.v (kit cells only)
#   celab flow sim ?netlist?     Icarus: RTL and GL on all 256 challenges, both modes
#   celab flow area              flow/area.md (regenerated, never typed)
#   celab flow all               synth lab, synth kit, sim, area
#   celab block                  ORFS run with flow/config.mk, when views/ exist
#
# Lab cell models for the gate-level simulation: cells/<cell>/<cell>.v (the
# real models; a missing one stops the run and is named).

namespace eval ::celab::flow {
    variable top celab_cr8x8
    # lab cells instanced by the block (tap/decap are placed by the physical flow)
    variable logic_cells {celab_alarm_1 celab_arbiter_1 celab_arbstage_1 celab_glitch_1
        celab_mtrng_1 celab_rostage_1 celab_rostage_2 celab_shield_1 celab_srpuf_1}
    variable flow_cells {celab_tap_1 celab_decap_1}
}

#-----------------------------------------------------------------------
# root / path: project folder and files below it
#   args   path elements below the project root
# result: absolute path
#-----------------------------------------------------------------------
proc ::celab::flow::path {args} {
    return [file join $::celab::main::root {*}$args]
}

#-----------------------------------------------------------------------
# kitlib: the kit's typical Liberty and Verilog models
#   what   lib | verilog | udp
# result: absolute path in the kit
#-----------------------------------------------------------------------
proc ::celab::flow::kit {what} {
    set sc [file join [::celab::main::pdk] libs.ref sg13g2_stdcell]
    switch -- $what {
        lib     { return [file join $sc lib sg13g2_stdcell_typ_1p20V_25C.lib] }
        verilog { return [file join $sc verilog sg13g2_stdcell.v] }
        udp     { return [file join $sc verilog sg13g2_udp.v] }
        default { error "kit: unknown $what" }
    }
}

#-----------------------------------------------------------------------
# models: Verilog model of every lab cell the block uses (cells/<cell>/<cell>.v)
# result: dict with keys files (paths), missing (cells with no model)
#-----------------------------------------------------------------------
proc ::celab::flow::models {} {
    variable logic_cells
    set files {}; set missing {}
    foreach c $logic_cells {
        set real [path cells $c $c.v]
        if {[file exists $real]} { lappend files $real } else { lappend missing $c }
    }
    return [dict create files $files missing $missing]
}

#-----------------------------------------------------------------------
# yosys_script: the Yosys script for one mapping
#   kind   lab (primitives -> lab cells, flow/celab_techmap.v) or
#          kit (primitives -> kit cells, flow/kit_techmap.v)
#   out    netlist to write (module renamed <top>_gl / <top>_kit); for lab
#          also build/flow/<top>_orfs.v (module <top>, model parameters
#          removed: the netlist handed to OpenROAD)
#   stat   file for `stat -liberty` output
# result: script text
#-----------------------------------------------------------------------
proc ::celab::flow::yosys_script {kind out stat} {
    variable top
    set lib [kit lib]
    set map [expr {$kind eq "lab" ? [path flow celab_techmap.v] : [path flow kit_techmap.v]}]
    set gl [expr {$kind eq "lab" ? "${top}_gl" : "${top}_kit"}]
    return [join [list \
        "read_liberty -lib $lib" \
        "read_verilog -lib [path flow celab_cells_bb.v]" \
        "read_verilog -lib [path flow primitives.v]" \
        "read_verilog [path flow $top.v]" \
        "hierarchy -check -top $top" \
        "synth -top $top -flatten" \
        "techmap -map $map" \
        "dfflibmap -liberty $lib" \
        "abc -liberty $lib" \
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO" \
        "opt_clean -purge" \
        "check -assert" \
        "tee -q -o $stat stat -liberty $lib" \
        "rename $top $gl" \
        "write_verilog -noattr -noexpr $out" \
        {*}[expr {$kind eq "lab" ? [list \
            "rename $gl $top" \
            "setparam -unset INIT -unset RESOLVE -unset SEED t:celab_*" \
            "write_verilog -noattr -noexpr [path build flow ${top}_orfs.v]"] : {}}]] \n]
}

#-----------------------------------------------------------------------
# synth: run Yosys for one mapping
#   kind   lab | kit
# result: path of the netlist (build/flow/celab_cr8x8_gl.v or _kit.v);
#         an error with the log path if Yosys failed
#-----------------------------------------------------------------------
proc ::celab::flow::synth {kind} {
    variable top
    set d [path build flow]; file mkdir $d
    set out [file join $d [expr {$kind eq "lab" ? "${top}_gl.v" : "${top}_kit.v"}]]
    set stat [file join $d stat_$kind.txt]
    set ys [file join $d synth_$kind.ys]
    set f [open $ys w]; puts $f [yosys_script $kind $out $stat]; close $f
    set log [file join $d synth_$kind.log]
    if {[catch {exec yosys -q -l $log -s $ys >& /dev/null} e]} {
        error "yosys ($kind) failed: see $log"
    }
    return $out
}

#-----------------------------------------------------------------------
# sim: RTL and a gate-level netlist side by side in Icarus
#   netlist   GL netlist (module celab_cr8x8_gl); default build/flow/celab_cr8x8_gl.v
#   tag       name for the build files
# result: dict pass (0/1), cycles, mismatches, funcerrors, tiebits (resp bits
#         the RTL gives as x, an arbiter tie: not compared), log; an error if a
#         model is missing or the run broke
#-----------------------------------------------------------------------
proc ::celab::flow::sim {{netlist ""} {tag gl}} {
    variable top
    if {$netlist eq ""} { set netlist [path build flow ${top}_gl.v] }
    if {![file exists $netlist]} { error "no netlist $netlist: run `celab flow synth` first" }
    set m [models]
    if {[llength [dict get $m missing]]} {
        error "no Verilog model for [join [dict get $m missing] {, }] (cells/<cell>/<cell>.v)"
    }
    set d [path build flow sim_$tag]; file mkdir $d
    set vvp [file join $d tb.vvp]
    set src [list [path flow tb_celab_cr8x8.v] [path flow $top.v] [path flow primitives.v] \
                 $netlist [kit udp] [kit verilog] {*}[dict get $m files]]
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -o $vvp {*}$src 2>@1} e]} {
        error "iverilog failed: $e"
    }
    set log [file join $d tb.log]
    catch {exec timeout 120 vvp -n $vvp > $log 2>@1}
    set f [open $log]; set x [read $f]; close $f
    if {![regexp {RESULT (pass|fail) cycles=(\d+) mismatches=(\d+) funcerrors=(\d+) tiebits=(\d+)} $x -> r cy mi fe tb]} {
        error "simulation did not finish: see $log"
    }
    return [dict create pass [expr {$r eq "pass"}] cycles $cy mismatches $mi funcerrors $fe \
                tiebits $tb log $log]
}

#-----------------------------------------------------------------------
# break_netlist: a deliberately broken copy of a GL netlist
#   netlist  GL netlist
#   out      file to write
#   how      inv2buf: the first sg13g2_inv_1 that drives a celab_srpuf_1 RESET_B
#            whose INIT is 0 (with INIT 1 the
#            reset value and the bit are both 1: the fault would not show) becomes a sg13g2_buf_1 (the reset inverter lost)
#            xor2xnor: the first sg13g2_xor2_1 becomes a sg13g2_xnor2_1
# result: out; an error if the pattern is not found
#-----------------------------------------------------------------------
proc ::celab::flow::break_netlist {netlist out {how inv2buf}} {
    set f [open $netlist]; set x [read $f]; close $f
    if {$how eq "xor2xnor"} {
        # sg13g2_xor2_1 (X, A, B) -> sg13g2_xnor2_1 (Y, A, B)
        if {![regexp -indices {sg13g2_xor2_1 [^;]*;} $x span]} { error "break_netlist: no sg13g2_xor2_1 in $netlist" }
        set inst [string map {sg13g2_xor2_1 sg13g2_xnor2_1 .X( .Y(} [string range $x {*}$span]]
        set x [string replace $x {*}$span $inst]
        set f [open $out w]; puts -nonewline $f $x; close $f
        return $out
    }
    # net on RESET_B of an INIT=0 SR-PUF cell
    set net ""
    foreach {all body} [regexp -all -inline {celab_srpuf_1\s*#\(([^;]*?);} $x] {
        if {[regexp {\.INIT\((?:\d+'s?[hdb])?0+\)} $body] &&
            [regexp {\.RESET_B\(([^)]+)\)} $body -> n]} { set net [string trim $n]; break }
    }
    if {$net eq ""} { error "break_netlist: no celab_srpuf_1 with INIT 0 in $netlist" }
    set pat "sg13g2_inv_1\\s+(\\S+)\\s*\\(\\s*\\.A\\(\[^)\]+\\),\\s*\\.Y\\([string map {\\ \\\\ . \\. [ \\[ ] \\]} $net]\\)\\s*\\);"
    if {![regexp -indices $pat $x span]} { error "break_netlist: no sg13g2_inv_1 drives $net" }
    set inst [string range $x {*}$span]
    set new [string map {sg13g2_inv_1 sg13g2_buf_1 .Y( .X(} $inst]
    set x [string replace $x {*}$span $new]
    set f [open $out w]; puts -nonewline $f $x; close $f
    return $out
}

#-----------------------------------------------------------------------
# cell_sites: width in sites of a lab cell, from cells/<cell>/<cell>.tcl
#   cell   lab cell name
# result: the value of `variable sites` (after tech/celab.tcl), or "" when the
#         generator does not exist yet
#-----------------------------------------------------------------------
proc ::celab::flow::cell_sites {cell} {
    set gen [path cells $cell $cell.tcl]
    if {![file exists $gen]} { return "" }
    set i [interp create]
    $i eval [list source [path tech celab.tcl]]
    $i eval [list source $gen]
    set s [$i eval [list set ::celab::${cell}::sites]]
    interp delete $i
    return $s
}

#-----------------------------------------------------------------------
# stat_cells: cell counts from a Yosys `stat` report
#   file   report written by synth
# result: dict cell -> count (kit and lab cells)
#-----------------------------------------------------------------------
proc ::celab::flow::stat_cells {file} {
    set f [open $file]; set x [read $f]; close $f
    set r {}
    foreach line [split $x \n] {
        # "      <count>  <area or ->   <cell>"
        if {[regexp {^\s+(\d+)\s+\S+\s+((?:sg13g2|celab)_\S+)\s*$} $line -> n name]} {
            dict set r $name $n
        }
    }
    return $r
}

#-----------------------------------------------------------------------
# lib_areas: cell areas from the kit's typical Liberty
# result: dict cell -> area (um2, as written in the Liberty)
#-----------------------------------------------------------------------
proc ::celab::flow::lib_areas {} {
    set f [open [kit lib]]; set x [read $f]; close $f
    set r {}
    foreach {all name a} [regexp -all -inline {cell\s*\(\s*"?(\w+)"?\s*\)\s*\{\s*area\s*:\s*([0-9.]+)} $x] {
        dict set r $name $a
    }
    return $r
}

#-----------------------------------------------------------------------
# lef_areas: lab cell areas from the lab LEF (views/celab13.lef, SIZE w BY h)
# result: dict cell -> area (um2); empty when the LEF does not exist
#-----------------------------------------------------------------------
proc ::celab::flow::lef_areas {} {
    set lef [path views celab13.lef]
    if {![file exists $lef]} { return {} }
    set f [open $lef]; set x [read $f]; close $f
    set r {}
    set name ""
    foreach line [split $x \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> name]} continue
        if {$name ne "" && [regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $line -> w h]} {
            dict set r $name [expr {$w * $h}]; set name ""
        }
    }
    return $r
}

#-----------------------------------------------------------------------
# area_table: flow/area.md text from the two stat reports
# result: Markdown text (no dates: it regenerates identically)
#-----------------------------------------------------------------------
proc ::celab::flow::area_table {} {
    variable top
    set site_um2 [expr {0.48 * 3.78}]
    set out "# Area of $top: lab cells vs kit cells only\n\n"
    append out "Generated by `tclsh bin/celab flow area` from Yosys `stat -liberty` on\n"
    append out "build/flow/stat_lab.txt and build/flow/stat_kit.txt; do not edit.\n"
    append out "Kit cells: area from sg13g2_stdcell_typ_1p20V_25C.lib. Lab cells: SIZE w x h of the\n"
    append out "lab LEF views/celab13.lef (written from the drawn cells by `tclsh bin/celab lef`);\n"
    append out "`?` where a cell has no LEF macro (total then excludes it).\n"
    append out "celab_tap_1 / celab_decap_1 are placed by the physical flow, not counted here.\n\n"
    set totals {}
    set la [lib_areas]
    set lefa [lef_areas]
    foreach kind {lab kit} {
        set s [stat_cells [path build flow stat_$kind.txt]]
        set total 0.0; set unknown 0
        append out "## [expr {$kind eq "lab" ? "mapped with the lab cells (flow/celab_techmap.v)" : "mapped onto kit cells only (flow/kit_techmap.v)"}]\n\n"
        append out "| cell | count | um2 each | um2 |\n|---|---:|---:|---:|\n"
        foreach c [lsort [dict keys $s]] {
            set n [dict get $s $c]
            set a [expr {[dict exists $la $c] ? [dict get $la $c] : ""}]
            if {[string match celab_* $c]} {
                set a [expr {[dict exists $lefa $c] ? [dict get $lefa $c] : ""}]
            }
            if {$a eq ""} {
                incr unknown $n
                append out "| $c | $n | ? | ? |\n"
            } else {
                set t [expr {$n * $a}]
                set total [expr {$total + $t}]
                append out [format "| %s | %d | %.2f | %.2f |\n" $c $n $a $t]
            }
        }
        append out [format "| **total** | | | **%.2f**%s |\n\n" $total [expr {$unknown ? " + $unknown cells ?" : ""}]]
        dict set totals $kind [list $total $unknown]
    }
    lassign [dict get $totals lab] tl ul
    lassign [dict get $totals kit] tk uk
    if {$ul == 0 && $uk == 0 && $tk > 0} {
        append out [format "Lab-cell mapping / kit-only mapping: %.3f\n" [expr {$tl / $tk}]]
    } else {
        append out "Ratio not given: $ul lab cell instances have no area yet.\n"
    }
    return $out
}

#-----------------------------------------------------------------------
# area: write flow/area.md
# result: path of the file
#-----------------------------------------------------------------------
proc ::celab::flow::area {{out ""}} {
    if {$out eq ""} { set out [path flow area.md] }
    set f [open $out w]; puts -nonewline $f [area_table]; close $f
    return $out
}

#-----------------------------------------------------------------------
# cmd::flow: bin/celab flow synth|sim|area|all
# result: 0 on success, 1 on failure (exit status)
#-----------------------------------------------------------------------
proc ::celab::cmd::flow {{what all} args} {
    switch -- $what {
        synth {
            foreach k [expr {[llength $args] ? $args : {lab kit}}] { puts "SYNTH $k [::celab::flow::synth $k]" }
            return 0
        }
        sim {
            set r [::celab::flow::sim {*}$args]
            puts "SIMFLOW [expr {[dict get $r pass] ? "pass" : "fail"}] cycles=[dict get $r cycles] mismatches=[dict get $r mismatches] funcerrors=[dict get $r funcerrors] tiebits=[dict get $r tiebits]"
            return [expr {![dict get $r pass]}]
        }
        area { puts "AREA [::celab::flow::area]"; return 0 }
        all {
            foreach k {lab kit} { puts "SYNTH $k [::celab::flow::synth $k]" }
            puts "AREA [::celab::flow::area]"
            return [::celab::cmd::flow sim]
        }
        default { error "usage: celab flow synth|sim|area|all" }
    }
}

#-----------------------------------------------------------------------
# block_missing: what the ORFS run of the block still lacks
# result: list of human-readable lines (empty when everything is there)
#-----------------------------------------------------------------------
proc ::celab::flow::block_missing {} {
    variable logic_cells
    variable flow_cells
    set miss {}
    if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
        lappend miss "OpenROAD-flow-scripts: FLOW_HOME is not set or has no Makefile"
    }
    foreach v {celab13.lef celab13_typ_1p20V_25C.lib celab13_slow_1p08V_125C.lib celab13_fast_1p32V_m40C.lib} {
        if {![file exists [path views $v]]} { lappend miss "views/$v (lab cell LEF/Liberty, written by the views part of the project)" }
    }
    foreach c [concat $logic_cells $flow_cells] {
        if {![file exists [path cells $c $c.tcl]]} { lappend miss "cells/$c/$c.tcl (cell not drawn yet)"
        } elseif {![file exists [path build gds $c.gds]]} { lappend miss "build/gds/$c.gds (run: tclsh bin/celab build $c)" }
    }
    return $miss
}

#-----------------------------------------------------------------------
# lyrdb_count: violations in one KLayout report database
#   db   .lyrdb file
# result: dict count <items> rules <categories with items>
#-----------------------------------------------------------------------
proc ::celab::flow::lyrdb_count {db} {
    set f [open $db]; set x [read $f]; close $f
    set n 0; set rules {}
    foreach {- r} [regexp -all -inline {<item>.*?<category>'?([^<']+)'?</category>} $x] {
        incr n
        if {$r ni $rules} { lappend rules $r }
    }
    return [dict create count $n rules $rules]
}

#-----------------------------------------------------------------------
# block_cdl: one reference CDL for the block's LVS: the kit's cell CDL
# (used in place) followed by every lab cell's hand-written cells/*/*.cdl
#   out    file to write (build/block/celab13_block_cells.cdl)
# result: out
#-----------------------------------------------------------------------
proc ::celab::flow::block_cdl {out} {
    set kit [file join [::celab::main::pdk] libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
    set o [open $out w]
    foreach f [concat [list $kit] [lsort [glob [path cells * *.cdl]]]] {
        set i [open $f]; puts $o "* ---- from $f"; puts $o [read $i]; close $i
    }
    close $o
    return $out
}

#-----------------------------------------------------------------------
# block_lvs: the kit's KLayout LVS (run_lvs.py) of a block, hierarchical
# (--run_mode=deep): every kit and lab cell is compared with its own CDL
# subcircuit and the top with the cells as subcircuits.  (The deck's flat
# mode matched the circuit but failed its top-port check, flag_missing_ports,
# because flattening drops the block's port names.)
#   gds cdl top dir   layout, reference (cell CDL + block CDL), top, run folder
# result: dict match 0|1 reason <text> report <log>
#-----------------------------------------------------------------------
proc ::celab::flow::block_lvs {gds cdl top dir} {
    file delete -force $dir
    file mkdir $dir
    set deck [file join [::celab::main::pdk] libs.tech klayout tech lvs run_lvs.py]
    catch {exec $::env(PYTHON_EXE) $deck --layout=$gds --netlist=$cdl --topcell=$top \
               --run_mode=deep --run_dir=$dir >& [file join $dir run.log]}
    set f [open [file join $dir run.log]]; set x [read $f]; close $f
    set match [regexp {Congratulations! Netlists match} $x]
    set reason [expr {$match ? "netlists match" : "netlists do not match"}]
    if {!$match && [regexp -line {(ERROR.*)$} $x -> e]} { set reason [string trim $e] }
    return [dict create match $match reason $reason report [file join $dir run.log]]
}

#-----------------------------------------------------------------------
# block_sta: OpenSTA on the routed netlist with the kit's and the lab's
# Liberty (one corner), flow/celab_cr8x8.sdc and the routed parasitics
#   dir     build/block
#   corner  typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C
#   spef    parasitics file ("" for none)
# result: dict wns (ns, setup, worst slack), whs (hold), unmapped (cells
#         with no Liberty: "module <cell> not found" triples), report (path)
#-----------------------------------------------------------------------
proc ::celab::flow::block_sta {dir corner spef} {
    variable top
    set kitlib [file join [::celab::main::pdk] libs.ref sg13g2_stdcell lib sg13g2_stdcell_$corner.lib]
    set lablib [path views celab13_$corner.lib]
    set rep [file join $dir sta_$corner.rpt]
    set tcl [file join $dir sta_$corner.tcl]
    set f [open $tcl w]
    puts $f "read_liberty $kitlib\nread_liberty $lablib"
    puts $f "read_verilog [file join $dir $top.v]\nlink_design $top"
    puts $f "read_sdc [path flow celab_cr8x8.sdc]"
    if {$spef ne ""} { puts $f "read_spef $spef" }
    puts $f "set_propagated_clock \[all_clocks\]"
    puts $f "report_checks -path_delay max -digits 3"
    puts $f "report_checks -path_delay min -digits 3"
    puts $f "report_worst_slack -max -digits 3"
    puts $f "report_worst_slack -min -digits 3"
    puts $f "report_check_types -max_slew -max_capacitance -violators"
    puts $f "exit"
    close $f
    catch {exec sta -no_init -no_splash -exit $tcl >& $rep}
    set f [open $rep]; set x [read $f]; close $f
    set wns ""; set whs ""
    regexp {worst slack max (\S+)} $x -> wns
    regexp {worst slack min (\S+)} $x -> whs
    # a cell with no Liberty becomes a black box: its paths are not timed
    set unm [lsort -unique [regexp -all -inline {module \S+ not found} $x]]
    # report_check_types -violators: a max_slew (e.g. celab_glitch_1 CLK at fast)
    # or max_capacitance violator is printed VIOLATED, as a negative slack is
    set viol [regexp -all {VIOLATED} $x]
    return [dict create wns $wns whs $whs unmapped $unm violators $viol report $rep]
}

#-----------------------------------------------------------------------
# cmd::block: bin/celab block -- the whole block flow:
#   1. Yosys (flow/celab_techmap.v) -> build/flow/celab_cr8x8_orfs.v
#   2. OpenROAD-flow-scripts (flow/config.mk, NUM_CORES = nproc) places
#      and routes it, run dir build/orfs
#   3. build/block/celab_cr8x8.gds (6_final.gds: merged with the kit's and
#      the lab's GDS), celab_cr8x8.v (routed netlist, physical cells too)
#      and celab_cr8x8.cdl (write_cdl with the combined cell CDL);
#      celab_cr8x8_lvs.cdl = the cell CDL (kit + lab) + celab_cr8x8.cdl
#   4. kit run_drc.py --no_density --antenna on the merged GDS (build/block/drc)
#   5. kit run_lvs.py against celab_cr8x8.cdl (build/block/lvs)
#   6. OpenSTA with the lab Liberty, 3 corners (build/block/sta_*.rpt)
#   options: -skip_orfs (reuse build/orfs), extra args go to make
# Prints one "BLOCK ..." line per step and "BLOCK celab_cr8x8 pass|fail";
# result: 0 when every step passed, 1 otherwise
#-----------------------------------------------------------------------
proc ::celab::cmd::block {args} {
    namespace upvar ::celab::flow top top
    set miss [::celab::flow::block_missing]
    if {[llength $miss]} {
        puts "BLOCK celab_cr8x8 not run: missing"
        foreach m $miss { puts "  - $m" }
        return 1
    }
    set skip [expr {[lsearch $args -skip_orfs] >= 0}]
    set args [lsearch -all -inline -not $args -skip_orfs]
    set t0 [clock milliseconds]
    set out [::celab::flow::path build block]; file mkdir $out
    set work [::celab::flow::path build orfs]
    set res [file join $work results ihp-sg13g2 $top base]
    set ok 1
    if {!$skip} {
        ::celab::flow::synth lab
        file delete -force $work
        file mkdir $work
        set log [file join $out orfs.log]
        set ncores [::celab::main::cores]
        set cfg [::celab::flow::path flow config.mk]
        # OpenROAD's own threads (NUM_CORES), not main.tcl's one-thread cap for ngspice
        if {[catch {exec {*}$::celab::main::uncapped make -C $::env(FLOW_HOME) DESIGN_CONFIG=$cfg WORK_HOME=$work \
                        CELAB_ROOT=$::celab::main::root NUM_CORES=$ncores {*}$args >& $log} e]} {
            puts "BLOCK orfs fail (see $log)"
            return 1
        }
        puts "BLOCK orfs done [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] s ($log)"
    }
    foreach {from to} [list 6_final.gds $top.gds 6_final.v $top.v 6_final.odb $top.odb] {
        set src [file join $res $from]
        if {![file exists $src]} { puts "BLOCK fail: no $src"; return 1 }
        file copy -force $src [file join $out $to]
    }
    set spef [file join $res 6_final.spef]
    if {![file exists $spef]} { set spef "" } else { file copy -force $spef [file join $out $top.spef]; set spef [file join $out $top.spef] }
    # routed netlist -> CDL with the kit's and the lab's cell CDL as masters
    set cells [::celab::flow::block_cdl [file join $out celab13_block_cells.cdl]]
    set cdl [file join $out $top.cdl]
    set f [open [file join $out write_cdl.tcl] w]
    puts $f "read_db [file join $out $top.odb]\nwrite_cdl -include_fillers -masters $cells $cdl\nexit"
    close $f
    if {[catch {exec openroad -no_init -no_splash -exit [file join $out write_cdl.tcl] >& [file join $out write_cdl.log]}] || ![file exists $cdl]} {
        puts "BLOCK cdl fail (see [file join $out write_cdl.log])"; return 1
    }
    # LVS reference: the cell subcircuits (kit + lab) followed by the block
    set lvscdl [file join $out ${top}_lvs.cdl]
    set o [open $lvscdl w]
    foreach f [list $cells $cdl] { set i [open $f]; puts $o [read $i]; close $i }
    close $o
    # merged DRC: the kit's deck, no rule switched off, antenna rules on
    set ddir [file join $out drc]; file delete -force $ddir; file mkdir $ddir
    set deck [file join [::celab::main::pdk] libs.tech klayout tech drc run_drc.py]
    set t1 [clock milliseconds]
    # one process (--mp=1): with --mp=N every rule table's process reads the
    # layout again (tests/cases/orfs_antenna: 33 s CPU against 96 to 116 s
    # with --mp=2, measured); the same deck and rules, only fewer processes
    catch {exec $::env(PYTHON_EXE) $deck --path=[file join $out $top.gds] --topcell=$top --no_density --antenna \
               --mp=1 --run_dir=$ddir >& [file join $ddir run.log]}
    set n -1; set rules {}
    set db [glob -nocomplain [file join $ddir *.lyrdb]]
    set why [::celab::main::drc_incomplete $ddir]
    if {$why ne ""} { puts "BLOCK drc incomplete: $why"; set db {} }
    if {[llength $db]} {
        set n 0
        foreach d $db {
            set r [::celab::flow::lyrdb_count $d]
            incr n [dict get $r count]; lappend rules {*}[dict get $r rules]
        }
    }
    puts "BLOCK drc $n [lsort -unique $rules] ([format %.0f [expr {([clock milliseconds] - $t1) / 1000.0}]] s, $ddir)"
    if {$n != 0} { set ok 0 }
    # LVS: the kit's KLayout deck, merged GDS against the routed netlist
    set t1 [clock milliseconds]
    set l [::celab::flow::block_lvs [file join $out $top.gds] $lvscdl $top [file join $out lvs]]
    puts "BLOCK lvs [expr {[dict get $l match] ? "match" : "fail"}] [dict get $l reason] ([format %.0f [expr {([clock milliseconds] - $t1) / 1000.0}]] s, [dict get $l report])"
    if {![dict get $l match]} { set ok 0 }
    # timing: OpenSTA, kit + lab Liberty, three corners, routed parasitics
    foreach corner {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C} {
        set s [::celab::flow::block_sta $out $corner $spef]
        set met [expr {[string is double -strict [dict get $s wns]] && [dict get $s wns] >= 0 &&
                       [string is double -strict [dict get $s whs]] && [dict get $s whs] >= 0 &&
                       [dict get $s violators] == 0}]
        set unm [dict get $s unmapped]
        set word [expr {[llength $unm] ? "INCOMPLETE" : $met ? "met" : "VIOLATED"}]
        puts "BLOCK sta $corner wns=[dict get $s wns] whs=[dict get $s whs] $word ([dict get $s report])[expr {[llength $unm] ? " no Liberty for: [join [lmap m $unm {lindex $m 1}] {, }]" : ""}]"
        if {[llength $unm]} { set met 0 }
        if {!$met} { set ok 0 }
    }
    puts "BLOCK celab_cr8x8 [expr {$ok ? "pass" : "fail"}] [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
    return [expr {!$ok}]
}
