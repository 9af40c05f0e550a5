# tcl/celab/bits.tcl -- bit-behaviour tests of the security cells on the
# Magic-extracted netlists with parasitics (build/ext/<cell>/<cell>_pex.spice)
#
#   celab bits <cell>|all    -> reports/bits_<cell>.md
#
# Cells and tests (corners typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C,
# model setup and deck head from tcl/celab/sim.tcl):
#   NAND-pair cells (celab_srpuf_1, celab_arbiter_1, celab_alarm_1): skew test.
#     The feedback NMOS of each half (gate on the other half's output, source
#     on VSS, in series with the input device to this half's output) is found
#     in the extracted netlist by its nets and given one extra parallel finger
#     (a copy of its line: W doubled, same L, same diffusion). Every input of
#     the cell rises in the same instant from 0 (srpuf: RESET_B release;
#     arbiter: A and B simultaneous; alarm: SET_B and RESET_B released together).
#     The stronger feedback NMOS pulls its own output low first -> expected
#     bit. The unskewed extracted deck is run beside it (its bit is set only
#     by the parasitic asymmetry: reported, not forced).
#   celab_mtrng_1: offset current into one latch node (the two nodes joined
#     by the CLK equaliser, found in the netlist, made ports of a derived
#     copy), swept; settling time of Q after CLK falls, final bit, and the
#     fraction of 1s over the offsets within +-bits_balance nA.
# Derived netlists are written under build/bits/<cell>/.

namespace eval ::celab::bits {}
namespace eval ::celab::cmd {}

proc ::celab::bits::T {name} { ::celab::sim::T $name }

#-----------------------------------------------------------------------
# devices: transistor lines of one subcircuit of an extracted netlist
#   netlist subckt   SPICE file and subcircuit
# result: dict text <whole file, continuations joined> devs {dict ...}
#         each dev: name d g s b model line
#-----------------------------------------------------------------------
proc ::celab::bits::devices {netlist subckt} {
    set f [open $netlist]; set text [read $f]; close $f
    set text [regsub -all {\n\+} $text " "]
    set in 0; set devs {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> n]} { set in [string equal -nocase $n $subckt]; continue }
        if {[regexp -nocase {^\s*\.ends} $line]} { set in 0; continue }
        if {$in && [regexp -nocase {^\s*([XM]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)} $line -> nm d g s b m]} {
            lappend devs [dict create name $nm d $d g $g s $s b $b model $m line [string trim $line]]
        }
    }
    if {![llength $devs]} { error "$netlist: no transistors in .subckt $subckt" }
    return [dict create text $text devs $devs]
}

#-----------------------------------------------------------------------
# feedback_nmos: the feedback NMOS of each half of a cross-coupled NAND pair
#   devs     device list from devices
#   outs     the two outputs (port names)
#   vss      VSS port name
# result: dict <output> <dev>: NMOS with gate on the other output, one
#         diffusion on VSS, the other on a net that an NMOS connects to
#         <output> (series stack of this output's NAND); error unless
#         exactly one per output
#-----------------------------------------------------------------------
proc ::celab::bits::feedback_nmos {devs outs vss} {
    set res [dict create]
    foreach o $outs {
        set other [lsearch -inline -exact -not $outs $o]
        set hits {}
        foreach dv $devs {
            if {![string match *nmos [dict get $dv model]] || [dict get $dv g] ne $other} continue
            set sd [list [dict get $dv d] [dict get $dv s]]
            if {$vss ni $sd} continue
            set mid [lsearch -inline -exact -not $sd $vss]
            foreach dv2 $devs {
                if {$dv2 eq $dv || ![string match *nmos [dict get $dv2 model]]} continue
                set sd2 [list [dict get $dv2 d] [dict get $dv2 s]]
                if {$mid in $sd2 && $o in $sd2} { lappend hits $dv; break }
            }
        }
        if {[llength $hits] != 1} { error "feedback NMOS of $o: [llength $hits] candidates" }
        dict set res $o [lindex $hits 0]
    }
    return $res
}

#-----------------------------------------------------------------------
# input_pmos: the input PMOS of each half (gate on a cell input, one
#       diffusion on the half's output); comparison variant of skew
#   devs outs ins
# result: dict <output> <dev>; error unless exactly one per output
#-----------------------------------------------------------------------
proc ::celab::bits::input_pmos {devs outs ins} {
    set res [dict create]
    foreach o $outs {
        set hits {}
        foreach dv $devs {
            if {[string match *pmos [dict get $dv model]] && [dict get $dv g] in $ins &&
                $o in [list [dict get $dv d] [dict get $dv s]]} { lappend hits $dv }
        }
        if {[llength $hits] != 1} { error "input PMOS of $o: [llength $hits] candidates" }
        dict set res $o [lindex $hits 0]
    }
    return $res
}

#-----------------------------------------------------------------------
# derive: a renamed copy of a subcircuit with extra lines and extra ports
#   text     netlist text (continuations joined)
#   subckt   subcircuit to copy
#   newname  name of the copy
#   add      lines appended inside the copy (before .ends)
#   ports    extra port names appended to the .subckt line
#   out      file to write
# result: out
#-----------------------------------------------------------------------
proc ::celab::bits::derive {text subckt newname add ports out} {
    set res {}; set in 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> n rest] && [string equal -nocase $n $subckt]} {
            set in 1
            lappend res ".subckt $newname[string trimright $rest] [join $ports { }]"
            continue
        }
        if {$in && [regexp -nocase {^\s*\.ends} $line]} {
            foreach a $add { lappend res $a }
            lappend res $line
            set in 0
        }
        if {$in} { lappend res $line }
    }
    file mkdir [file dirname $out]
    set f [open $out w]; puts $f "* derived by tcl/celab/bits.tcl from the extracted $subckt\n[join $res \n]"; close $f
    return $out
}

#-----------------------------------------------------------------------
# side: left or right half of a cell, from the x of a pin label in the .mag
#   cell pin
# result: left | right | ? (no .mag or label)
#-----------------------------------------------------------------------
proc ::celab::bits::side {cell pin} {
    set mag [file join [::celab::sim::root] build mag $cell.mag]
    if {![file exists $mag]} { return ? }
    set f [open $mag]; set t [read $f]; close $f
    set xs {}; set lab ""
    foreach line [split $t \n] {
        if {[regexp {^rlabel \S+ (-?\d+) \S+ (-?\d+) \S+ \d+ (\S+)$} $line -> x1 x2 n]} {
            if {$n in {VDD VSS}} { lappend xs $x1 $x2 }
            if {$n eq $pin} { set lab [expr {($x1 + $x2) / 2.0}] }
        }
    }
    if {$lab eq "" || ![llength $xs]} { return ? }
    set mid [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    return [expr {$lab < $mid ? "left" : "right"}]
}

#-----------------------------------------------------------------------
# read_bit: logic value of a voltage (sim_margin thresholds)
# result: 1 | 0 | ?
#-----------------------------------------------------------------------
proc ::celab::bits::read_bit {v vdd} {
    set m [T sim_margin]
    expr {$v > $vdd * (0.5 + $m) ? 1 : ($v < $vdd * (0.5 - $m) ? 0 : "?")}
}

#-----------------------------------------------------------------------
# skew: skew test of a NAND-pair cell at one corner
#   cell     cell name (Verilog outputs Q and Q_N)
#   corner   typ | slow
#   ?pick?   fb (default): widen the feedback NMOS of each half;
#            pin: widen instead the input PMOS of each half (gate on an input,
#            drain on the half's output), for comparison: measured on
#            celab_srpuf_1 typ it also decides (that output stays 1), but the
#            bit resolves in 2.4 ns against 0.63 ns for the feedback NMOS
# result: dict rows {{variant side widened bit qn expected tres} ...}
#         variant sym | <output whose feedback NMOS is widened>;
#         bit = Q read (0/1/?), qn = Q_N read, tres = ns from the release
#         edge to the falling output crossing 0.1 VDD ("" if none)
#-----------------------------------------------------------------------
proc ::celab::bits::skew {cell corner {pick fb}} {
    set r [::celab::sim::root]
    set pex [::celab::sim::ensure_pex $cell]
    set model [::celab::sim::vmodel [file join $r cells $cell $cell.v] $cell]
    set ins [dict get $model inputs]; set outs [dict get $model outputs]
    if {[lsort $outs] ne {Q Q_N}} { error "$cell: skew test needs outputs Q and Q_N" }
    set ports [::celab::sim::subckt_ports $pex $cell]
    set vss [lsearch -inline -nocase -regexp $ports {^(VSS|VGND|GND)$}]
    set dv [devices $pex $cell]
    if {$pick eq "fb"} {
        set fb [feedback_nmos [dict get $dv devs] $outs $vss]
    } else {
        set fb [input_pmos [dict get $dv devs] $outs $ins]
    }
    set dir [file join $r build bits $cell $pick]
    set incs [list $pex]
    set variants [list [list sym $cell "" ""]]
    foreach o $outs {
        set d [dict get $fb $o]
        set line [dict get $d line]
        regsub {^\S+} $line "[dict get $d name]_finger" extra
        set sub ${cell}_${pick}_w[string tolower $o]
        lappend incs [derive [dict get $dv text] $cell $sub [list "* extra finger of [dict get $d name] (feedback NMOS of $o)" $extra] {} \
                          [file join $dir $sub.spice]]
        lappend variants [list $o $sub [dict get $d name] "d=[dict get $d d] g=[dict get $d g] s=[dict get $d s]"]
    }
    set c [::celab::sim::corner $corner]; set vdd [dict get $c vdd]
    set t1 [T bits_hold]; set t2 [expr {$t1 + [T sim_slew]}]; set tend [expr {$t1 + [T bits_settle]}]
    set d [::celab::sim::deck_head "celab bits skew $cell $corner" $c $incs]
    append d "Vin in 0 PWL(0 0 ${t1}n 0 ${t2}n $vdd)\n"
    set k 0
    foreach v $variants {
        lassign $v name sub
        set nodes [lmap p $ports {
            set u [string toupper $p]
            if {$u in $::celab::sim::supplies_hi} { set x vdd } elseif {$u in $::celab::sim::supplies_lo} { set x 0 } \
            elseif {$p in $ins} { set x in } elseif {$p in $outs} { set x [string tolower $p]$k } else { error "port $p?" }
        }]
        append d "X$k [join $nodes { }] $sub\n"
        foreach o $outs {
            set n [string tolower $o]$k
            append d "Cl_$n $n 0 [T sim_load]p\n"
            append d ".meas tran v_$n find v($n) at=[expr {$tend - 0.01}]n\n"
            append d ".meas tran t_$n when v($n)=[expr {0.1 * $vdd}] fall=1 td=${t1}n\n"
        }
        incr k
    }
    append d ".tran [T bits_tstep]n ${tend}n\n.end\n"
    set res [::celab::sim::spice_run [file join $dir $corner] skew $d]
    set rows {}; set k 0
    foreach v $variants {
        lassign $v name sub dev nets
        set q [read_bit [dict get $res v_q$k] $vdd]; set qn [read_bit [dict get $res v_q_n$k] $vdd]
        set tres ""
        foreach o {q q_n} {
            if {[dict exists $res t_$o$k] && [read_bit [dict get $res v_$o$k] $vdd] eq "0"} {
                set tres [format %.3f [expr {[dict get $res t_$o$k] * 1e9 - $t1}]]
            }
        }
        if {$name eq "sym"} {
            set exp -; set sd -
        } else {
            # the widened NMOS pulls its own output low: that output is 0
            set exp [expr {$name eq "Q" ? 0 : 1}]
            set sd [side $cell $name]
        }
        lappend rows [list $name $sd "$dev $nets" $q $qn $exp $tres]
        incr k
    }
    return [dict create rows $rows]
}

#-----------------------------------------------------------------------
# mtrng: offset sweep of the metastable latch at one corner
#   cell corner
# result: dict nodes {A B} rows {{ioff_nA dv_mV bit t_settle_ns} ...}
#         (t_settle: CLK 50% falling -> Q at 0.1 VDD falling or 0.9 VDD
#         rising, "settled before CLK 50 %" when Q is already past that
#         level at CLK 50 %, "" when Q does not get there)
#-----------------------------------------------------------------------
proc ::celab::bits::mtrng {cell corner} {
    set r [::celab::sim::root]
    set pex [::celab::sim::ensure_pex $cell]
    set ports [::celab::sim::subckt_ports $pex $cell]
    set dv [devices $pex $cell]
    set clk [lsearch -inline -nocase -exact $ports CLK]
    set sup [concat $::celab::sim::supplies_hi $::celab::sim::supplies_lo]
    # the equaliser: an NMOS gated by CLK between two nets that are not rails
    set eq {}
    foreach d [dict get $dv devs] {
        if {[string match *nmos [dict get $d model]] && [dict get $d g] eq $clk &&
            [string toupper [dict get $d d]] ni $sup && [string toupper [dict get $d s]] ni $sup} {
            lappend eq [lsort [list [dict get $d d] [dict get $d s]]]
        }
    }
    if {[llength $eq] != 1} { error "$cell: [llength $eq] CLK equalisers found" }
    lassign [lindex $eq 0] na nb
    # na: the latch node that drives the Q inverter (gate of a device on Q)
    set qp [lsearch -inline -nocase -exact $ports Q]
    foreach d [dict get $dv devs] {
        if {$qp in [list [dict get $d d] [dict get $d s]] && [dict get $d g] eq $nb} { lassign [list $nb $na] na nb }
    }
    set dir [file join $r build bits $cell]
    set sub ${cell}_ab
    set net [derive [dict get $dv text] $cell $sub {} [list $na $nb] [file join $dir $sub.spice]]
    set c [::celab::sim::corner $corner]; set vdd [dict get $c vdd]
    set t1 [T bits_hold]; set t2 [expr {$t1 + [T sim_slew]}]; set tend [expr {$t1 + [T bits_settle]}]
    set tc [expr {$t1 + [T sim_slew] / 2.0}]
    set d [::celab::sim::deck_head "celab bits mtrng $cell $corner" $c [list $net]]
    append d "Vclk clk 0 PWL(0 $vdd ${t1}n $vdd ${t2}n 0)\n"
    set nodes [lmap p $ports {
        set u [string toupper $p]
        if {$u in $::celab::sim::supplies_hi} { set x vdd } elseif {$u in $::celab::sim::supplies_lo} { set x 0 } \
        else { string tolower $p }
    }]
    append d "X1 [join $nodes { }] na nb $sub\nCl_q q 0 [T sim_load]p\nIoff 0 na 0\n"
    set vals [lmap i [T bits_ioff] {expr {$i * 1e-9}}]
    append d ".control\nforeach i $vals\n  alter ioff dc = \$i\n  tran [T bits_tstep]n ${tend}n\n"
    append d "  meas tran dab find v(na) at=${t1}n\n  meas tran dbb find v(nb) at=${t1}n\n"
    append d "  meas tran vq find v(q) at=[expr {$tend - 0.01}]n\n"
    append d "  meas tran t10 when v(q)=[expr {0.1 * $vdd}] fall=1 td=${tc}n\n"
    append d "  meas tran t90 when v(q)=[expr {0.9 * $vdd}] rise=1 td=${tc}n\n"
    append d "  meas tran vqc find v(q) at=${tc}n\n"
    foreach m {dab dbb vq t10 t90 vqc} { append d "  echo BITS \$i $m \$&$m\n" }
    append d "  destroy all\nend\n.endc\n.end\n"
    ::celab::sim::spice_run [file join $dir $corner] mtrng $d
    set f [open [file join $dir $corner mtrng.log]]; set log [read $f]; close $f
    set m [dict create]
    foreach {- i k v} [regexp -all -inline -line {^BITS (\S+) (\w+) ([-+0-9.eE]+)\s*$} $log] {
        dict set m [format %.6g $i] $k $v
    }
    set rows {}
    foreach i [T bits_ioff] x $vals {
        set key [format %.6g $x]
        if {![dict exists $m $key vq]} { error "$cell $corner: no result for $i nA (see [file join $dir $corner mtrng.log])" }
        set e [dict get $m $key]
        set bit [read_bit [dict get $e vq] $vdd]
        set ts ""
        if {$bit eq "0" && [dict exists $e t10]} { set ts [expr {[dict get $e t10] * 1e9 - $tc}] }
        if {$bit eq "1" && [dict exists $e t90]} { set ts [expr {[dict get $e t90] * 1e9 - $tc}] }
        # Q already past the 10 % / 90 % level of its final value at CLK 50 %
        # (large offsets at mos_ss): no crossing after CLK to time
        if {$ts eq "" && [dict exists $e vqc] &&
            (($bit eq "0" && [dict get $e vqc] < 0.1 * $vdd) || ($bit eq "1" && [dict get $e vqc] > 0.9 * $vdd))} {
            set ts "settled before CLK 50 %"
        }
        lappend rows [list $i [format %.2f [expr {([dict get $e dab] - [dict get $e dbb]) * 1e3}]] $bit \
                          [expr {$ts eq "" || ![string is double $ts] ? $ts : [format %.3f $ts]}]]
    }
    return [dict create nodes [list $na $nb] rows $rows]
}

#-----------------------------------------------------------------------
# corner_label: "mos_tt 1.20 V 25 C"
#-----------------------------------------------------------------------
proc ::celab::bits::corner_label {cn} {
    set c [::celab::sim::corner $cn]
    format "%s %.2f V %d C" [dict get $c lib] [dict get $c vdd] [dict get $c temp]
}

#-----------------------------------------------------------------------
# report_skew / report_mtrng: run the test at both corners, write the report
#   cell
# result: dict pass 0|1 md <text> data <per corner results>
#-----------------------------------------------------------------------
proc ::celab::bits::report_skew {cell} {
    set md "# $cell: skew test of the extracted NAND pair\n\n"
    append md "Generated by `tclsh bin/celab bits $cell` (tcl/celab/bits.tcl) on `build/ext/$cell/${cell}_pex.spice`\n"
    append md "(Magic extraction with coupling C). Every input rises from 0 to VDD in the same instant at\n"
    append md "[T bits_hold] ns ([T sim_slew] ns ramp); each output carries [T sim_load] pF; the bit is read [T bits_settle] ns later\n"
    append md "(1 > [expr {0.5 + [T sim_margin]}] VDD, 0 < [expr {0.5 - [T sim_margin]}] VDD, else ?).\n\n"
    append md "Widened device: the **feedback NMOS** of one half (gate on the other output, source on VSS,\n"
    append md "in series with the input NMOS to its own output), found in the extracted netlist by those nets\n"
    append md "and given one extra parallel finger (a copy of its line: W doubled). At the release both\n"
    append md "outputs are high, so both feedback NMOS are fully on and both PMOS feedback devices are off: the\n"
    append md "race is between the two pull-down stacks, and the half whose feedback NMOS is stronger pulls\n"
    append md "its own output low first; that low output turns the other half's feedback NMOS off and its\n"
    append md "PMOS on (regeneration). Expected: widened half's output = 0.\n"
    append md "`sym` is the extracted deck as it is: its bit comes only from the extracted parasitic\n"
    append md "asymmetry (not forced); the test decides only if the two widened decks give opposite bits.\n\n"
    append md "| side | widened device (extracted nets) | corner | Q | Q_N | expected Q | t_resolve ns | pass |\n|---|---|---|---|---|---|---|---|\n"
    set pass 1; set data [dict create]
    foreach cn {typ slow} {
        set s [skew $cell $cn]
        dict set data $cn $s
        set bits {}
        foreach row [dict get $s rows] {
            lassign $row name sd dev q qn exp tres
            if {$name eq "sym"} {
                set ok "- (not forced)"
            } else {
                set ok [expr {$q eq $exp && $qn eq (1 - $exp) ? "yes" : "NO"}]
                if {$ok ne "yes"} { set pass 0 }
                lappend bits $q
            }
            set lab [expr {$name eq "sym" ? "none (sym)" : "$sd half ($name pull-down)"}]
            append md "| $lab | $dev | [corner_label $cn] | $q | $qn | $exp | [expr {$tres eq "" ? "-" : $tres}] | $ok |\n"
        }
        if {[llength [lsort -unique $bits]] != 2} { set pass 0 }
    }
    append md "\nResult: [expr {$pass ? "pass" : "FAIL"}] (both widened halves resolve to their expected, opposite bits at both corners).\n"
    return [dict create pass $pass md $md data $data]
}

proc ::celab::bits::report_mtrng {cell} {
    set md "# $cell: resolution of the extracted metastable latch\n\n"
    append md "Generated by `tclsh bin/celab bits $cell` (tcl/celab/bits.tcl) on `build/ext/$cell/${cell}_pex.spice`.\n"
    set pass 1; set data [dict create]; set tabs ""
    set bal [T bits_balance]
    set sum "| corner | offsets within +-$bal nA | resolutions to 1 | fraction of 1s | flips between (nA) |\n|---|---|---|---|---|\n"
    foreach cn {typ slow} {
        set m [mtrng $cell $cn]
        dict set data $cn $m
        lassign [dict get $m nodes] na nb
        append tabs "\n[corner_label $cn]:\n\n| I into $na nA | v($na)-v($nb) at CLK fall mV | Q bit | settle ns (CLK 50% -> Q 10%/90%) |\n|---|---|---|---|\n"
        set n 0; set ones 0; set prev ""; set flips {}
        foreach row [dict get $m rows] {
            lassign $row i dvm bit ts
            if {$bit eq "?"} { set pass 0 }
            append tabs "| $i | $dvm | $bit | [expr {$ts eq "" ? "not settled" : $ts}] |\n"
            if {abs($i) <= $bal} { incr n; if {$bit eq "1"} { incr ones } }
            if {$prev ne "" && [lindex $prev 1] ne $bit} { lappend flips "[lindex $prev 0]..$i" }
            set prev [list $i $bit]
        }
        append sum [format "| %s | %d | %d | %.2f | %s |\n" [corner_label $cn] $n $ones [expr {double($ones) / $n}] \
                        [expr {[llength $flips] ? [join $flips ", "] : "no flip in the sweep"}]]
    }
    append md "Latch nodes `[join [dict get $data typ nodes] {`, `}]` = the two nets joined by the CLK equaliser NMOS, found in the\n"
    append md "extracted netlist (the first one drives the Q inverter, Q = its complement);\n"
    append md "made ports of a derived copy (`build/bits/$cell/${cell}_ab.spice`, no other change).\n"
    append md "CLK is high from t = 0 (DC operating point equalised), falls at [T bits_hold] ns ([T sim_slew] ns ramp); Q carries\n"
    append md "[T sim_load] pF. Imbalance: a DC current source from ground into node `[lindex [dict get $data typ nodes] 0]` (positive pushes it up, i.e.\n"
    append md "towards Q = 0), swept over [join [T bits_ioff] {, }] nA; the resulting static v(A)-v(B) while equalised is\n"
    append md "listed. Deterministic transient (no noise source): the fraction of 1s is the share of the offsets\n"
    append md "within +-$bal nA (symmetric around 0) that resolve to 1; a balanced cell flips near 0 nA, so the\n"
    append md "fraction is near 0.5, and the flip interval is the cell's input-referred offset.\n\n"
    append md $sum
    append md $tabs
    append md "\nResult: [expr {$pass ? "every run resolved" : "a run did not resolve (Q between the thresholds)"}].\n"
    return [dict create pass $pass md $md data $data]
}

#-----------------------------------------------------------------------
# cmd::bits: bin/celab bits <cell>|all -> reports/bits_<cell>.md
# result: empty when every test passes, an error otherwise
#-----------------------------------------------------------------------
proc ::celab::cmd::bits {args} {
    set known {celab_srpuf_1 celab_arbiter_1 celab_alarm_1 celab_mtrng_1 celab_glitch_1}
    if {![llength $args]} { error "usage: celab bits <cell>|all ([join $known { }])" }
    if {$args eq "all"} { set args [lmap c $known { if {[file isdirectory [file join [::celab::sim::root] cells $c]]} { set c } else continue }] }
    set bad {}
    foreach cell $args {
        set t0 [clock milliseconds]
        switch -- $cell {
            celab_mtrng_1 { set r [::celab::bits::report_mtrng $cell] }
            celab_srpuf_1 - celab_arbiter_1 - celab_alarm_1 { set r [::celab::bits::report_skew $cell] }
            celab_glitch_1 {
                set pex [::celab::sim::ensure_pex $cell]
                set r [::celab::bits::report_glitch $cell $pex "`build/ext/$cell/${cell}_pex.spice` (Magic extraction with coupling C)"]
            }
            default { error "bits: no bit test for $cell" }
        }
        set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
        set md [dict get $r md]
        append md [format "\nRuntime: %.0f s (both corners).\n" $secs]
        set rd [file join [::celab::sim::root] reports]
        file mkdir $rd
        set f [open [file join $rd bits_$cell.md] w]; puts -nonewline $f $md; close $f
        puts -nonewline $md
        if {![dict get $r pass]} { lappend bad $cell }
    }
    if {[llength $bad]} { error "bits failed: [join $bad { }]" }
    return
}

#-----------------------------------------------------------------------
# glitch_deck: common part of the glitch decks: two capture paths, each on
#       its own dipping supply (canary path and kit reference path)
#   netlist  SPICE file with .subckt <subckt> (ports include D CLK Q VDD VSS)
#   subckt   flop under test ("canary")
#   c        corner dict
# result: deck text (without analysis). Nodes: dc/dr = ideal D sources of
#   the canary / reference path (PULSE, altered per run), clk = ideal CLK at
#   full VDD, s = supply of both paths (Vs PULSE, altered per run), qc/qr the
#   captured Q (sim_load each).
# Both paths: D source -> sg13g2_buf_1 -> sg13g2_buf_1 -> flop D; canary flop
# = <subckt>, reference flop = kit sg13g2_dfrbp_1 (RESET_B on s). The buffers
# and flop of a path sit on its supply; CLK 1 at 1 ns captures D = 0, CLK falls at 2 ns
# (both masters transparent), captures again at glitch_tck.
#-----------------------------------------------------------------------
proc ::celab::bits::glitch_deck {netlist subckt c} {
    set vdd [dict get $c vdd]
    set ks [::celab::sim::kit_spice]
    set ports [::celab::sim::subckt_ports $netlist $subckt]
    set kp [::celab::sim::subckt_ports $ks sg13g2_dfrbp_1]
    set bp [::celab::sim::subckt_ports $ks sg13g2_buf_1]
    set sl [T sim_slew]; set tck [T glitch_tck]
    set d [::celab::sim::deck_head "celab bits glitch $subckt [dict get $c name]" $c [list $netlist $ks]]
    append d "Vclk clk 0 PWL(0 0 1n 0 [expr {1 + $sl}]n $vdd 2n $vdd [expr {2 + $sl}]n 0 ${tck}n 0 [expr {$tck + $sl}]n $vdd)\n"
    foreach p {c r} {
        append d "Vs$p s$p 0 PULSE($vdd $vdd 1n 50p 50p 1n 100n)\n"
        append d "Vd$p d$p 0 PULSE(0 $vdd 3n ${sl}n ${sl}n 100n 200n)\n"
        append d "Xb1$p [lmap x $bp { pnode $x [dict create A d$p X b1$p] s$p }] sg13g2_buf_1\n"
        append d "Xb2$p [lmap x $bp { pnode $x [dict create A b1$p X b2$p] s$p }] sg13g2_buf_1\n"
        append d "Cl_q$p q$p 0 [T sim_load]p\n"
    }
    append d "Xc [lmap x $ports { pnode $x [dict create D b2c CLK clk Q qc] sc }] $subckt\n"
    append d "Xr [lmap x $kp { pnode $x [dict create D b2r CLK clk Q qr Q_N qrn RESET_B sr] sr }] sg13g2_dfrbp_1\n"
    return $d
}

#-----------------------------------------------------------------------
# glitch_log: "GL <key> <value>..." lines echoed by a glitch deck
#   file   ngspice log
# result: list of {key values} in log order
#-----------------------------------------------------------------------
proc ::celab::bits::glitch_log {file} {
    set f [open $file]; set t [read $f]; close $f
    set res {}
    foreach {- k v} [regexp -all -inline -line {^GL (\S+) (.*)$} $t] { lappend res [list $k [string trim $v]] }
    if {![llength $res]} { error "glitch: no GL lines in $file" }
    return $res
}

#-----------------------------------------------------------------------
# spice_par: run several ngspice decks at once (one process each), like
#       ::celab::sim::spice_run (kit .spiceinit in the run folder, private
#       names while running, then <name>.sp / <name>.log)
#   jobs   list of {dir name text}
# result: list of log files, in job order (the caller reads them)
#-----------------------------------------------------------------------
proc ::celab::bits::spice_par {jobs} {
    set pdk [::celab::main::pdk]
    set ::env(PDK) [T pdk]
    # one OpenMP thread per ngspice: OMP_THREAD_LIMIT, set in main.tcl
    set here [pwd]
    set run {}
    foreach j $jobs {
        lassign $j dir name text
        file mkdir $dir
        file copy -force [file join $pdk libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
        set tmp $name.[pid]
        set f [open [file join $dir $tmp.sp] w]; puts -nonewline $f $text; close $f
        cd $dir
        set st [catch {open |[list ngspice -b $tmp.sp >& $tmp.log] w} ch]
        cd $here
        if {$st} { error "ngspice did not start in $dir: $ch" }
        lappend run [list $ch $dir $name $tmp]
    }
    set logs {}
    foreach r $run {
        lassign $r ch dir name tmp
        catch {close $ch}
        file rename -force [file join $dir $tmp.sp] [file join $dir $name.sp]
        file rename -force [file join $dir $tmp.log] [file join $dir $name.log]
        lappend logs [file join $dir $name.log]
    }
    return $logs
}

#-----------------------------------------------------------------------
# glitch_setup_deck: no-dip setup-time bisection of both paths at one
#       corner, as one ngspice deck (.control loop, both paths at once)
#   netlist subckt corner
# result: deck text; its log is read by glitch_setup_parse
#-----------------------------------------------------------------------
proc ::celab::bits::glitch_setup_deck {netlist subckt corner} {
    set c [::celab::sim::corner $corner]; set vdd [dict get $c vdd]
    set d [glitch_deck $netlist $subckt $c]
    set tck [T glitch_tck]; set sl [T sim_slew]
    set tread [expr {$tck + 2.0}]
    set thr [expr {$vdd * (0.5 + [T sim_margin])}]
    set run {}
    foreach p {c r} {
        append run "  let td$p = ($tck - l$p) * 1e-9\n"
        append run "  alter @vd$p\[pulse\] = \[ 0 $vdd \$&td$p [expr {$sl * 1e-9}] [expr {$sl * 1e-9}] 1e-7 2e-7 \]\n"
    }
    append run "  tran 0.01n ${tread}n\n"
    append run "  meas tran vqc find v(qc) at=[expr {$tread - 0.01}]n\n  meas tran vqr find v(qr) at=[expr {$tread - 0.01}]n\n"
    set lo [T glitch_lead_min]; set hi [T glitch_lead_max]
    append d ".control\nlet thr = $thr\n"
    foreach {b v} [list hi $hi lo $lo] {
        append d "let lc = $v\nlet lr = $v\n$run  echo GL bound $b \$&vqc \$&vqr\n  destroy tran1\n"
    }
    append d "let loc = $lo\nlet lor = $lo\nlet hic = $hi\nlet hir = $hi\n"
    append d "repeat [T glitch_bisect]\n  let lc = (loc + hic) / 2\n  let lr = (lor + hir) / 2\n$run"
    foreach p {c r} {
        append d "  if vq$p > thr\n    let hi$p = l$p\n  else\n    let lo$p = l$p\n  end\n"
    }
    append d "  echo GL step \$&lc \$&vqc \$&lr \$&vqr\n  destroy all\nend\n"
    append d "echo GL setup \$&hic \$&hir\n.endc\n.end\n"
    return $d
}

#-----------------------------------------------------------------------
# glitch_setup_parse: the setup times from a glitch_setup_deck log
#   corner log
# result: dict canary <ns> ref <ns>: smallest lead (D source 50 % -> CLK
#         50 %, so the two kit buffers are part of each path) at which Q
#         reads 1 at the end; bounds glitch_lead_min (must fail) and
#         glitch_lead_max (must capture) are checked, error otherwise
#-----------------------------------------------------------------------
proc ::celab::bits::glitch_setup_parse {corner log} {
    set vdd [dict get [::celab::sim::corner $corner] vdd]
    set res [dict create]
    foreach kv [glitch_log $log] {
        lassign $kv k v
        if {$k eq "bound"} {
            lassign $v b qc qr
            foreach who {canary ref} q [list $qc $qr] {
                set bit [read_bit $q $vdd]
                if {($b eq "hi") != ($bit eq "1")} { error "glitch setup $corner: $who Q=$bit at lead bound $b (see $log)" }
            }
        }
        if {$k eq "setup"} { lassign $v sc sr; dict set res canary $sc; dict set res ref $sr }
    }
    if {![dict size $res]} { error "glitch setup $corner: no result (see $log)" }
    return $res
}

#-----------------------------------------------------------------------
# glitch_grid_deck: the supply-dip depth x width grid at one corner as one
#       ngspice deck (.control loops over every tail and depth; no search)
#   netlist subckt corner
#   su       setup times {canary ns ref ns} (glitch_setup_parse)
#   stop     0: every depth of the grid; 1: at each width, stop after the
#            first depth at which both paths have lost the 1 (the thresholds
#            are the same; deeper dips, the slowest runs, are not simulated)
# result: dict deck <text> lead {canary ns ref ns} widths {tail ns}
#         depths {V ...} (glitch_dstep .. glitch_dmax) stop 0|1
# Bench (glitch_deck): each path's D rises glitch_setup_factor x its own
# no-dip setup time before the capturing CLK edge. Each path's supply is
# fully low by <depth> V from the start of the earlier D ramp until <tail>
# ns after CLK 50 % (0.05 ns ramps; same shape for both paths), so the dip
# covers the whole capture window of both. Every run also reads both Q just
# before the dip (they must hold the 0 captured at 1 ns).
#-----------------------------------------------------------------------
proc ::celab::bits::glitch_grid_deck {netlist subckt corner su {stop 0}} {
    set c [::celab::sim::corner $corner]; set vdd [dict get $c vdd]
    set f [T glitch_setup_factor]
    set lead [dict create canary [expr {$f * [dict get $su canary]}] ref [expr {$f * [dict get $su ref]}]]
    set tck [T glitch_tck]; set sl [T sim_slew]
    if {max([dict get $lead canary], [dict get $lead ref]) > $tck - 2.0 - $sl - 0.1} { error "glitch $corner: lead [dict values $lead] ns does not fit after CLK falls (raise glitch_tck)" }
    set d [glitch_deck $netlist $subckt $c]
    set tdc [expr {$tck - [dict get $lead canary]}]; set tdr [expr {$tck - [dict get $lead ref]}]
    set d [string map [list "Vdc dc 0 PULSE(0 $vdd 3n" "Vdc dc 0 PULSE(0 $vdd ${tdc}n" "Vdr dr 0 PULSE(0 $vdd 3n" "Vdr dr 0 PULSE(0 $vdd ${tdr}n"] $d]
    set ts [expr {min($tdc, $tdr) - 0.05}]
    set dmax [T glitch_dmax]; set dstep [T glitch_dstep]
    set nd [expr {int(round($dmax / $dstep))}]
    set depths {}
    for {set k 1} {$k <= $nd} {incr k} { lappend depths [format %.3f [expr {$k * $dstep}]] }
    set tmax [expr {$tck + $sl / 2.0 + [tcl::mathfunc::max {*}[T glitch_tails]]}]
    set tread [expr {$tmax + 0.05 + 2.0}]
    set tpre [expr {$ts - [T glitch_tstep]}]
    append d ".control\n"
    set widths [dict create]
    foreach tl [T glitch_tails] {
        set pw [expr {$tck + $sl / 2.0 + $tl - ($ts + 0.05)}]
        dict set widths $tl [format %.3f $pw]
        append d "let k = 0\nset lostc = 0\nset lostr = 0\nrepeat [expr {$nd + 1}]\n  let dep = k * $dstep\n  let vlow = $vdd - dep\n"
        foreach p {c r} {
            append d "  alter @vs$p\[pulse\] = \[ $vdd \$&vlow [expr {$ts * 1e-9}] 5e-11 5e-11 [expr {$pw * 1e-9}] 1e-7 \]\n"
        }
        append d "  tran [T glitch_tstep]n ${tread}n\n"
        append d "  meas tran pqc find v(qc) at=${tpre}n\n  meas tran pqr find v(qr) at=${tpre}n\n"
        append d "  meas tran vqc find v(qc) at=[expr {$tread - 0.01}]n\n  meas tran vqr find v(qr) at=[expr {$tread - 0.01}]n\n"
        append d "  echo GL pt $tl \$&dep \$&pqc \$&pqr \$&vqc \$&vqr\n"
        if {$stop} {
            # a Q not above read_bit's "1" level at a dip (k > 0) is a loss
            set hi [expr {$vdd * (0.5 + [T sim_margin])}]
            foreach p {c r} {
                append d "  if const.k > 0\n    if vq$p > $hi\n    else\n      set lost$p = 1\n    end\n  end\n"
            }
        }
        append d "  destroy all\n  let k = k + 1\n"
        if {$stop} { append d "  if \$lostc = 1\n    if \$lostr = 1\n      break\n    end\n  end\n" }
        append d "end\n"
    }
    append d ".endc\n.end\n"
    return [dict create deck $d lead $lead widths $widths depths $depths stop $stop]
}

#-----------------------------------------------------------------------
# glitch_grid_parse: the grid from a glitch_grid_deck log
#   corner log
#   g        dict from glitch_grid_deck
# result: dict {tail {width ns canary {bits thr} ref {bits thr}}}:
#         bits = Q read at each grid depth (1 | 0 | ?), thr = the shallowest
#         depth whose bit is not 1 (the first loss of the captured 1), V,
#         "" when every depth keeps the 1. Errors: a Q not 0 before the dip,
#         a Q not 1 with no dip, a missing grid point.
#-----------------------------------------------------------------------
proc ::celab::bits::glitch_grid_parse {corner log g} {
    set vdd [dict get [::celab::sim::corner $corner] vdd]
    set dstep [T glitch_dstep]; set depths [dict get $g depths]; set nd [llength $depths]
    set res [dict create]
    foreach tl [T glitch_tails] { dict set res $tl [dict create width [dict get $g widths $tl] canary {} ref {}] }
    set seen [dict create]
    foreach kv [glitch_log $log] {
        lassign $kv k v
        if {$k ne "pt"} continue
        lassign $v tl dp pc pr qc qr
        set i [expr {int(round($dp / $dstep))}]
        foreach who {canary ref} pq [list $pc $pr] q [list $qc $qr] {
            if {[read_bit $pq $vdd] ne "0"} { error "glitch $corner: $who Q=$pq before the capturing edge (tail $tl, depth $dp): the 0 captured at 1 ns is not held (see $log)" }
            set bit [read_bit $q $vdd]
            if {$i == 0} {
                if {$bit ne "1"} { error "glitch $corner: $who Q=$bit with no dip at its lead (see $log)" }
            } else {
                dict set res $tl $who [concat [dict get $res $tl $who] $bit]
            }
        }
        dict incr seen $tl
    }
    foreach tl [T glitch_tails] {
        set n [expr {[dict exists $seen $tl] ? [dict get $seen $tl] : 0}]
        set lost 1
        foreach who {canary ref} { if {[lsearch -not -exact [dict get $res $tl $who] 1] < 0} { set lost 0 } }
        # a stopped grid ends at the first depth where both paths have lost the 1
        set full [expr {$n == $nd + 1}]
        set ic [lsearch -not -exact [lrange [dict get $res $tl canary] 0 end-1] 1]
        set ir [lsearch -not -exact [lrange [dict get $res $tl ref] 0 end-1] 1]
        set stopped [expr {[dict get $g stop] && $lost && ($ic < 0 || $ir < 0)}]
        if {!$full && !$stopped} { error "glitch $corner: tail $tl has $n of [expr {$nd + 1}] grid points (see $log)" }
        foreach who {canary ref} {
            set bits [dict get $res $tl $who]
            set i [lsearch -not -exact $bits 1]
            dict set res $tl $who [list $bits [if {$i < 0} { list } else { lindex $depths $i }]]
        }
    }
    return $res
}

#-----------------------------------------------------------------------
# glitch: supply-dip depth x width grid of a capture flop beside a kit
#       reference path, at one or more corners
#   netlist  SPICE file with .subckt <subckt> (ports include D CLK Q VDD VSS)
#   subckt   flop under test (the canary)
#   corners  list of typ | slow
#   dir      run folder (one sub-folder per corner)
#   ?stop?   1: each width's grid stops where both paths have lost the 1
#            (glitch_grid_deck); default 0, the whole grid
# result: dict corner -> {setup {canary ns ref ns} lead {canary ns ref ns}
#         depths {V ...} thr <glitch_grid_parse>}
# Two ngspice runs per corner (setup bisection, then the grid), the corners'
# runs side by side (one process per corner).
#-----------------------------------------------------------------------
proc ::celab::bits::glitch {netlist subckt corners dir {stop 0}} {
    set jobs [lmap cn $corners { list [file join $dir $cn] setup [glitch_setup_deck $netlist $subckt $cn] }]
    set su [dict create]
    foreach cn $corners log [spice_par $jobs] { dict set su $cn [glitch_setup_parse $cn $log] }
    set gd [dict create]
    foreach cn $corners { dict set gd $cn [glitch_grid_deck $netlist $subckt $cn [dict get $su $cn] $stop] }
    set jobs [lmap cn $corners { list [file join $dir $cn] dips [dict get $gd $cn deck] }]
    set res [dict create]
    foreach cn $corners log [spice_par $jobs] {
        set g [dict get $gd $cn]
        dict set res $cn [dict create setup [dict get $su $cn] lead [dict get $g lead] depths [dict get $g depths] \
                              thr [glitch_grid_parse $cn $log $g]]
    }
    return $res
}

# pnode: deck node of a port: named in map, supplies to the grid point's
# supply / ground
proc ::celab::bits::pnode {p map sup} {
    if {[dict exists $map $p]} { return [dict get $map $p] }
    set u [string toupper $p]
    if {$u in $::celab::sim::supplies_hi} { return $sup }
    if {$u in $::celab::sim::supplies_lo} { return 0 }
    error "glitch: port $p not connected"
}

#-----------------------------------------------------------------------
# draft_netlist: an ngspice netlist from a kit-style CDL (M lines -> X lines)
#   cdl out
# result: out (for a preview on a schematic before the layout exists)
#-----------------------------------------------------------------------
proc ::celab::bits::draft_netlist {cdl out} {
    set f [open $cdl]; set t [read $f]; close $f
    set res {}
    foreach line [split [regsub -all {\n\+} $t " "] \n] {
        if {[regexp {^\s*M(\S+)\s+(.*)$} $line -> n rest]} { set line "XM$n $rest" }
        lappend res $line
    }
    file mkdir [file dirname $out]
    set f [open $out w]; puts $f [join $res \n]; close $f
    return $out
}

#-----------------------------------------------------------------------
# glitch_regain: depths deeper than a path's threshold at which it reads
#       1 again (a recapture after the first loss), as "a-b" ranges
#   bits depths thr   from glitch
# result: list of ranges in V ("" if none)
#-----------------------------------------------------------------------
proc ::celab::bits::glitch_regain {bits depths thr} {
    if {$thr eq ""} { return {} }
    set out {}; set run {}
    foreach b $bits dp $depths {
        if {$dp <= $thr} continue
        if {$b eq "1"} { lappend run $dp } elseif {[llength $run]} { lappend out [lindex $run 0]-[lindex $run end]; set run {} }
    }
    if {[llength $run]} { lappend out [lindex $run 0]-[lindex $run end] }
    return $out
}

#-----------------------------------------------------------------------
# report_glitch: glitch depth x width grid at both corners
#   cell     canary cell (subckt of netlist)
#   netlist  its netlist; label: what the netlist is
#   ?corners? default typ slow
#   ?stop?   1: stop each width's grid where both paths have lost the 1
#            (same thresholds, no "regains" beyond it); default 0
# result: dict pass 0|1 md <text> data {corner <glitch result>}
#         pass: at every corner and tail the canary loses the 1 at some
#         grid depth and its threshold (shallowest depth not reading 1)
#         is shallower than the reference's (or the reference keeps the 1
#         over the whole grid): at the canary's threshold the reference
#         still captures
#-----------------------------------------------------------------------
proc ::celab::bits::report_glitch {cell netlist label {corners {typ slow}} {stop 0}} {
    set r [::celab::sim::root]
    set f [T glitch_setup_factor]
    set dmax [T glitch_dmax]; set dstep [T glitch_dstep]
    set md "# $cell: supply-dip capture, canary vs kit reference path\n\n"
    append md "Generated by `tclsh bin/celab bits $cell` (tcl/celab/bits.tcl) on $label.\n\n"
    append md "Bench (ideal CLK at full VDD, each Q loaded with [T sim_load] pF, kit cells from `sg13g2_stdcell.spice` used in place):\n\n"
    append md "- canary path: D source -> sg13g2_buf_1 -> sg13g2_buf_1 -> `$cell`\n"
    append md "- reference path: D source -> sg13g2_buf_1 -> sg13g2_buf_1 -> sg13g2_dfrbp_1 (RESET_B high)\n"
    append md "- CLK captures D = 0 at 1 ns, falls at 2 ns, captures D = 1 at [T glitch_tck] ns. Every run checks that both\n"
    append md "  Q still hold that 0 just before the dip (otherwise a Q of 1 at the end would not be a capture).\n"
    append md "- **Fair leads**: at each corner, with no dip, each path's setup time is measured (bisection, [T glitch_bisect]\n"
    append md "  steps, one ngspice run: smallest lead D-source-50 % -> CLK-50 % at which Q reads 1). Each path's D then\n"
    append md "  leads CLK by glitch_setup_factor = $f x its own setup time (same relative margin).\n"
    append md "- **Dip**: each path's supply (its buffers and flop) is fully low by <depth> V from the start of the earlier\n"
    append md "  path's D ramp until <tail> ns after CLK 50 % (0.05 ns ramps; same shape for both paths), so it covers the\n"
    append md "  capture of both. Q read 2 ns after the supply is back (1 > [expr {0.5 + [T sim_margin]}] VDD).\n"
    append md "- **Grid**: depth 0 and every depth from $dstep to $dmax V in $dstep V steps, at every width, both paths in\n"
    append md "  the same run (one ngspice process per corner, the corners side by side; .control loops; no search).\n"
    append md "- **Threshold** of a path = the shallowest grid depth at which its Q does not read 1 (first loss of the captured 1).\n"
    append md "  **Canary first** = the canary has a threshold and it is shallower than the reference's (or the reference keeps\n"
    append md "  its 1 over the whole grid): at the canary's threshold depth the reference still captured.\n"
    append md "  \"regains 1\" lists deeper depths at which a path reads 1 again after its first loss.\n\n"
    set pass 1; set data [dict create]
    set su "| corner | canary setup ns | reference setup ns | canary lead ns | reference lead ns |\n|---|---|---|---|---|\n"
    set sum "| corner | dip width ns (tail after CLK) | canary threshold V | reference threshold V | canary first | canary regains 1 at V | reference regains 1 at V |\n|---|---|---|---|---|---|---|\n"
    set maps ""
    set all [glitch $netlist $cell $corners [file join $r build bits $cell] $stop]
    foreach cn $corners {
        set g [dict get $all $cn]
        dict set data $cn $g
        set depths [dict get $g depths]
        append su [format "| %s | %.3f | %.3f | %.3f | %.3f |\n" [corner_label $cn] \
                       [dict get $g setup canary] [dict get $g setup ref] [dict get $g lead canary] [dict get $g lead ref]]
        dict for {tl t} [dict get $g thr] {
            lassign [dict get $t canary] cb ch; lassign [dict get $t ref] rb rh
            set ok [expr {$ch ne "" && ($rh eq "" || $ch < $rh)}]
            if {!$ok} { set pass 0 }
            set cs [if {$ch eq ""} { format "none up to %s" $dmax } else { set ch }]
            set rs [if {$rh eq ""} { format "none up to %s" $dmax } else { set rh }]
            set cg [join [glitch_regain $cb $depths $ch] ", "]; if {$cg eq ""} { set cg - }
            set rg [join [glitch_regain $rb $depths $rh] ", "]; if {$rg eq ""} { set rg - }
            append sum "| [corner_label $cn] | [dict get $t width] ($tl) | $cs | $rs | [expr {$ok ? "yes" : "no"}] | $cg | $rg |\n"
            append maps "| [corner_label $cn] | $tl | canary | `[join $cb {}]` |\n"
            append maps "| [corner_label $cn] | $tl | reference | `[join $rb {}]` |\n"
        }
    }
    append md "Setup times (no dip) and the leads used:\n\n$su\nThresholds:\n\n$sum"
    append md "\nGrid (Q read at each depth $dstep, [expr {2 * $dstep}], ... $dmax V, left to right; 1 = captured, 0 / ? = lost[expr {$stop ? "; each row stops at the first depth where both paths have lost the 1" : ""}]):\n\n"
    append md "| corner | tail ns | path | Q per depth |\n|---|---|---|---|\n$maps"
    append md "\nResult: [expr {$pass ? "pass" : "FAIL"}] (canary mis-captures at a shallower dip than the reference at every width and corner).\n"
    return [dict create pass $pass md $md data $data]
}
