# tests/views.test -- issue 6: the LEF and Liberty views regenerate identically,
# read cleanly in OpenSTA and OpenROAD, LEF pins lie on their GDS shapes, and the
# Liberty tables agree with fresh ngspice runs off the grid. Each check has a
# damage test (made by script in build/views_check/damage) that it must catch.
# Needs the kit, ngspice, sta, openroad, $PYTHON_EXE (KLayout module) and the
# cells built (views come from build/gds and build/ext).
# Time: the Liberty regeneration runs ngspice for every cell at three corners.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set B [file join $::ROOT build views_check]
set D [file join $B damage]
file delete -force $B
file mkdir $D
# the 1.2 V corners and the 3.3 V cells' own ones (T(hv_cells): their Liberty
# is views/celab13_typ_3p30V_25C.lib etc., never the 1.2 V one)
set CORNERS [concat $::celab::char::corners $::celab::char::hv_corners]
# viewlib: the typical Liberty view that holds a cell
proc viewlib {c} {
    set cn [expr {[::celab::sim::hv $c] ? [lindex $::celab::char::hv_corners 0] : [lindex $::celab::char::corners 0]}]
    return [file join $::ROOT views celab13_$cn.lib]
}

# same: "" when two files are byte-identical, else the first diff lines
proc same {a b} {
    if {![file exists $b]} { return "missing $b" }
    if {[catch {exec diff $a $b} out]} { return [join [lrange [split $out \n] 0 5] \n] }
    return ""
}
# slurp / spit
proc slurp {p} { set f [open $p]; set x [read $f]; close $f; return $x }
proc spit {p x} { set f [open $p w]; puts -nonewline $f $x; close $f }

# damage_lib: copy a Liberty and halve every value of the first cell_rise
# table of a cell; result: the new file
proc damage_lib {src cell out} {
    set t [slurp $src]
    set a [string first "cell ($cell)" $t]
    set b [string first "cell_rise (" $t $a]
    set v0 [string first "values (" $t $b]
    set v1 [string first ");" $t $v0]
    set vals [string range $t $v0 $v1]
    set half [regsub -all {[0-9.]+(?:e-?[0-9]+)?} $vals {[format %.6g [expr {\0 / 2.0}]]}]
    set half [subst -nobackslashes -novariables $half]
    spit $out [string replace $t $v0 $v1 $half]
    return $out
}

#--- regenerate and compare ---------------------------------------------
test views-lef-regen {bin/celab lef into build/ equals views/celab13.lef} -body {
    celab lef [file join $B celab13.lef]
    same [file join $::ROOT views celab13.lef] [file join $B celab13.lef]
} -result ""

# the cells of the committed views, regenerated (every corner) once for
# this test and damage.test (build/views_regen, ::celab::char::regen)
set VIEWCELLS [::celab::char::view_cells]
set RG [::celab::char::regen $VIEWCELLS]
puts [slurp [file join $RG lib.log]]

test views-lib-complete {views/ holds every lab cell that is built and LVS clean, stateful ones included} -body {
    set want [dict get [::celab::char::lab_cells] ok]
    lmap c $want {expr {$c in $VIEWCELLS ? [continue] : $c}}
} -result {}
test views-lib-seq {every stateful lab cell's Liberty times its outputs; flops have their ff group and setup and hold} -body {
    set bad {}
    foreach c [dict get [::celab::char::lab_cells] ok] {
        set d [::celab::char::lab_desc $c]
        if {[dict get $d kind] ne "seq"} continue
        if {![file exists [viewlib $c]]} { lappend bad "$c: no [file tail [viewlib $c]] in views/"; continue }
        set t [slurp [viewlib $c]]
        set b [::celab::char::block $t "cell ($c)"]
        set lc [::celab::char::lib_cell_parse $t $c]
        # flops (a clock pin) have their ff group; the NAND-pair latches have
        # none (charseq.tcl: OpenSTA would disable their preset/clear arcs)
        set kind ""
        regexp {\n    (ff|latch) \(IQ,IQN\) \{} $b -> kind
        set clocked [llength [dict get [::celab::char::seq_spec $c] clocks]]
        if {$clocked && $kind ne "ff"} { lappend bad "$c: no ff group" }
        if {!$clocked && $kind ne ""} { lappend bad "$c: a state group with preset/clear" }
        foreach o [dict get $d outputs] {
            if {![llength [lsearch -all -inline -index 3 [dict get $lc arcs] $o]]} { lappend bad "$c: $o not timed" }
        }
        if {$kind eq "ff" && [regexp {next_state : "(\w+)"} $b -> ns] && $ns in [dict get $d inputs]} {
            foreach ty {setup_rising hold_rising} {
                if {![llength [lsearch -all -inline -index 5 [dict get $lc cons] $ty]]} { lappend bad "$c: no $ty" }
            }
        }
    }
    set bad
} -result {}
foreach cn $CORNERS {
    test views-lib-regen-$cn "bin/celab lib into build/ equals views/celab13_$cn.lib" -body {
        same [file join $::ROOT views celab13_$cn.lib] [file join $RG celab13_$cn.lib]
    } -result ""
}

test views-lib-damage-compare {a Liberty delay halved is caught by the compare} -body {
    set bad [damage_lib [file join $::ROOT views celab13_typ_1p20V_25C.lib] celab_rostage_1 \
                 [file join $D celab13_typ_1p20V_25C.lib]]
    expr {[same [file join $::ROOT views celab13_typ_1p20V_25C.lib] $bad] ne ""}
} -result 1

#--- re-simulation off the grid ------------------------------------------
# A cell whose re-simulation at a corner is a figure not yet met has its own
# test, views-resim-<corner>-<cell>, named in UNMET.md and skipped; every
# other cell is re-simulated in views-resim-<corner>.
source [file join $::ROOT tests unmet.tcl]
testConstraint unmetFigure 0
foreach cn $CORNERS {
    set lib [slurp [file join $::ROOT views celab13_$cn.lib]]
    set cs [lmap {- c} [regexp -all -inline {cell \((\w+)\)} $lib] {set c}]
    set unmet [lmap c $cs { expr {[unmet_names views-resim-$cn-$c] ? $c : [continue]} }]
    test views-resim-$cn "one arc per cell: fresh ngspice off the grid within tolerance ($cn[expr {[llength $unmet] ? "; not $unmet: UNMET.md" : ""}])" -body {
        set st [catch {celab resim -corner $cn {*}[lmap c $cs { expr {$c in $unmet ? [continue] : $c} }]} out]
        puts $out
        regexp -line {^RESIM worst .*$} $out line
        list $st [lindex $line end]
    } -result {0 pass}
    foreach c $unmet {
        test views-resim-$cn-$c "$c: fresh ngspice off the grid within tolerance ($cn), a figure of UNMET.md" -constraints unmetFigure -body {
            set st [catch {celab resim -corner $cn $c} out]
            list $st [lindex [regexp -inline -line {^RESIM worst .*$} $out] 0 end]
        } -result {0 pass}
    }
}
test views-resim-damage {a Liberty delay halved is caught by the re-simulation} -body {
    set st [catch {celab resim -lib $D celab_rostage_1} out]
    puts $out
    list $st [lindex [regexp -inline -line {^RESIM worst .*$} $out] 0 end]
} -result {1 fail}

#--- OpenSTA reads each Liberty with the kit's and times every logic cell --
# sta_netlist: a netlist with one instance of every cell that has a function,
# each input from its own port through a kit buffer, each output to a port
proc sta_netlist {lib out} {
    set t [slurp $lib]
    set ports {}; set body ""; set n 0; set used {}
    foreach {- cell} [regexp -all -inline {cell \((\w+)\)} $t] {
        set lc [::celab::char::lib_cell_parse $t $cell]
        if {![llength [dict get $lc arcs]]} continue
        lappend used $cell
        set conn {}; set wires {}; set bufs ""
        dict for {p x} [dict get $lc pins] {
            set net n${n}_$p
            if {[dict get $x dir] eq "input"} {
                lappend ports "input i${n}_$p"
                lappend wires $net
                append bufs "  sg13g2_buf_1 b${n}_$p (.A(i${n}_$p), .X($net));\n"
            } else {
                lappend ports "output $net"
            }
            lappend conn ".$p\($net\)"
        }
        append body "  wire [join $wires {, }];\n$bufs"
        append body "  $cell u$n ([join $conn {, }]);\n"
        incr n
    }
    set v "module views_top ([join [lmap p $ports {lindex $p 1}] {, }]);\n"
    foreach p $ports { append v "  $p;\n" }
    append v $body "endmodule\n"
    spit $out $v
    return $used
}
foreach cn $CORNERS {
    test views-sta-$cn "OpenSTA times every logic cell with the kit's Liberty, no warnings ($cn)" -body {
        set lib [file join $::ROOT views celab13_$cn.lib]
        set used [sta_netlist $lib [file join $B sta_$cn.v]]
        # the kit buffers that drive the inputs: the kit's Liberty of the same
        # process corner (the kit has no 3.3 V core Liberty)
        set kcn [expr {$cn in $::celab::char::hv_corners ? [lindex $::celab::char::corners [lsearch $::celab::char::hv_corners $cn]] : $cn}]
        set s "read_liberty [::celab::char::kit_lib $kcn]\nread_liberty $lib\n"
        append s "read_verilog [file join $B sta_$cn.v]\nlink_design views_top\n"
        # the latch cells' set/clear arcs (preset/clear) are timed paths too:
        # a library of only such cells (the 3.3 V one) has no other
        append s "set sta_preset_clear_arcs_enabled 1\n"
        append s "create_clock -name vclk -period 10\nset_input_delay 0 -clock vclk \[all_inputs\]\n"
        append s "set_output_delay 0 -clock vclk \[all_outputs\]\nset_load 0.0648 \[all_outputs\]\n"
        append s "report_checks -path_delay max -group_path_count 1000 -format end\n"
        append s "foreach c {[join $used { }]} { puts \"CELL \$c \[llength \[get_cells -filter \"ref_name == \$c\"\]\]\" }\nexit\n"
        spit [file join $B sta_$cn.tcl] $s
        set out [exec sta -no_init -no_splash -exit [file join $B sta_$cn.tcl] 2>@1]
        spit [file join $B sta_$cn.log] $out
        set bad [regexp -all -inline -line {^.*(?:[Ww]arning|[Ee]rror).*$} $out]
        set missing [lmap c $used {expr {[regexp -line "^CELL $c 1\$" $out] ? [continue] : $c}}]
        set ends [regexp -all -line {^n\d+_\w+ } $out]
        list [llength $used] $bad $missing [expr {$ends > 0}]
    } -match glob -result {[1-9]* {} {} 1}
}

#--- OpenROAD reads the LEF with the kit's tech LEF -------------------------
# (the kit's cell LEF is read too: it, not the tech LEF, defines SITE CoreSite;
#  without it OpenROAD warns ODB-0186 "unknown site CoreSite" for every macro)
test views-openroad-lef {openroad reads views/celab13.lef after the kit's tech and cell LEF, no errors or warnings} -body {
    set kl [file join [::celab::main::pdk] libs.ref sg13g2_stdcell lef]
    spit [file join $B or.tcl] "read_lef [file join $kl sg13g2_tech.lef]\nread_lef [file join $kl sg13g2_stdcell.lef]\nread_lef [file join $::ROOT views celab13.lef]\nputs \"MASTERS \[llength \[\[\[ord::get_db\] findLib celab13\] getMasters\]\]\"\nexit\n"
    set st [catch {exec openroad -no_init -no_splash -exit [file join $B or.tcl] 2>@1} out]
    spit [file join $B or.log] $out
    list $st [regexp -all -inline -line {^.*(?:ERROR|WARNING).*$} $out] [regexp {MASTERS [1-9]} $out]
} -result {0 {} 1}

#--- LEF pins on their GDS shapes ----------------------------------------
proc lefcheck {lef} {
    set here [pwd]; cd [file join $::ROOT checks]
    set st [catch {exec $::env(PYTHON_EXE) lef_check.py $lef [file join $::ROOT build gds] 2>@1} out]
    cd $here
    return [list $st [lindex [regexp -inline -line {^LEFCHECK.*$} $out] 0] $out]
}
test views-lefcheck {every LEF pin rectangle lies on its pin's Metal1, Via1 or Metal2 shape in the GDS; antenna areas equal the GDS} -body {
    lassign [lefcheck [file join $::ROOT views celab13.lef]] st line out
    if {$st} { puts $out }
    list $st [lindex $line end]
} -result {0 0}
test views-lefcheck-damage {a LEF pin moved off its shape is caught} -body {
    # move the first RECT of celab_rostage_1 pin A 1 um to the right
    set t [slurp [file join $::ROOT views celab13.lef]]
    set a [string first "PIN A" $t [string first "MACRO celab_rostage_1" $t]]
    set r [string first "RECT " $t $a]
    set e [string first ";" $t $r]
    lassign [string range $t [expr {$r + 4}] [expr {$e - 1}]] x1 y1 x2 y2
    set moved "RECT [expr {$x1 + 1.0}] $y1 [expr {$x2 + 1.0}] $y2 "
    spit [file join $D celab13.lef] [string replace $t $r [expr {$e - 1}] $moved]
    lassign [lefcheck [file join $D celab13.lef]] st line out
    list $st [expr {[lindex $line end] > 0}] [regexp {ERROR celab_rostage_1 A: RECT} $out]
} -result {1 1 1}

#--- antenna diode area on a pin (issue 13) ---------------------------------
# the antenna-diode pins (a generator's `variable antennadiff`) and their
# ANTENNADIFFAREA in the regenerated LEF ($B/celab13.lef, views-lef-regen)
proc antenna_pins {} {
    set out {}
    foreach c [cells] {
        foreach p [dict get [::celab::views::cell_info $c] antennadiff] { lappend out $c $p }
    }
    return $out
}
test views-lef-antenna {every antenna-diode pin's ANTENNADIFFAREA equals the diode area KLayout's LVS extracts on the layout (D ... dantenna A=)} -body {
    set t [slurp [file join $B celab13.lef]]
    set bad {}; set n 0
    foreach {c p} [antenna_pins] {
        incr n
        if {![regexp "MACRO $c\n.*?  PIN $p\n(.*?)  END $p" $t -> body] || ![regexp {ANTENNADIFFAREA (\S+) LAYER Metal1} $body -> lef]} {
            lappend bad "$c $p: no ANTENNADIFFAREA"; continue
        }
        celab lvs $c
        set cir [lindex [glob -nocomplain [file join $::ROOT build lvs $c klayout *_extracted.cir]] 0]
        set lvs 0.0
        foreach {- node a} [regexp -all -inline -line {^D\S*\s+\S+\s+(\S+)\s+dantenna\s+A=([0-9.]+)p} [slurp $cir]] {
            if {$node eq $p} { set lvs [expr {$lvs + $a}] }
        }
        if {abs($lef - $lvs) > 1e-4} { lappend bad "$c $p: LEF $lef, LVS $lvs" }
    }
    list [expr {$n > 0}] $bad
} -result {1 {}}
test views-lef-antenna-damage {lef_check catches an ANTENNADIFFAREA changed by 0.1 um2 or left out} -body {
    set t [slurp [file join $B celab13.lef]]
    lassign [antenna_pins] c p
    regexp "MACRO $c\n.*?  PIN $p\n.*?ANTENNADIFFAREA (\\S+) LAYER" $t -> v
    set out {}
    foreach {name txt} [list changed [string map [list "ANTENNADIFFAREA $v " "ANTENNADIFFAREA [expr {$v + 0.1}] "] $t] \
                             missing [regsub -all -line {^\s*ANTENNADIFFAREA .*\n} $t ""]] {
        spit [file join $D antenna_$name.lef] $txt
        lassign [lefcheck [file join $D antenna_$name.lef]] st line o
        lappend out $st [regexp "ERROR $c $p: .*ANTENNADIFFAREA" $o]
    }
    set out
} -result {1 1 1 1}
test views-lefcheck-antenna-damage {an ANTENNAGATEAREA 0.01 um2 off and a missing ANTENNADIFFAREA are caught} -body {
    set t [slurp [file join $::ROOT views celab13.lef]]
    regexp -indices {ANTENNAGATEAREA ([0-9.]+) } $t -> ix
    set t1 [string replace $t {*}$ix [format %.4f [expr {[string range $t {*}$ix] + 0.01}]]]
    spit [file join $D antenna_gate.lef] $t1
    lassign [lefcheck [file join $D antenna_gate.lef]] st1 - out1
    set a [string first "    ANTENNADIFFAREA" $t]
    set t2 [string replace $t $a [string first \n $t $a] ""]
    spit [file join $D antenna_diff.lef] $t2
    lassign [lefcheck [file join $D antenna_diff.lef]] st2 - out2
    list $st1 [regexp {ANTENNAGATEAREA [0-9.]+ but the GDS gives} $out1] $st2 [regexp {no ANTENNADIFFAREA} $out2]
} -result {1 1 1 1}

# move_rect: the LEF text with the first RECT after "LAYER <layer>" inside a
# PIN (not OBS) moved by dx um; result {text macro pin} ("" when none)
proc move_rect {t layer dx} {
    set pos 0
    while {[set a [string first "      LAYER $layer ;" $t $pos]] >= 0} {
        set pos [expr {$a + 1}]
        set pin [string last "  PIN " $t $a]
        set obs [string last "  OBS" $t $a]
        set mac [string last "MACRO " $t $a]
        if {$pin < 0 || $obs > $pin || $mac > $pin} continue
        set r [string first "RECT " $t $a]
        set e [string first ";" $t $r]
        lassign [string range $t [expr {$r + 4}] [expr {$e - 1}]] x1 y1 x2 y2
        set moved "RECT [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2 "
        return [list [string replace $t $r [expr {$e - 1}] $moved] \
                    [lindex [string range $t $mac [string first \n $t $mac]] 1] \
                    [lindex [string range $t $pin [string first \n $t $pin]] 1]]
    }
    return ""
}
foreach layer {Metal2 Via1} {
    test views-lefcheck-damage-$layer "a $layer pin RECT moved off its shape is caught" -body {
        set m [move_rect [slurp [file join $::ROOT views celab13.lef]] $layer 1.0]
        if {$m eq ""} { error "views/celab13.lef has no $layer pin RECT" }
        lassign $m t macro pin
        spit [file join $D celab13_$layer.lef] $t
        lassign [lefcheck [file join $D celab13_$layer.lef]] st line out
        list $st [expr {[lindex $line end] > 0}] [regexp "ERROR $macro $pin: RECT \[^\n\]* on $layer leaves" $out]
    } -result {1 1 1}
}

cleanupTests
