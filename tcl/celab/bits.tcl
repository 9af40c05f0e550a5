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
#         rising, "" when Q does not get there)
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
    foreach m {dab dbb vq t10 t90} { append d "  echo BITS \$i $m \$&$m\n" }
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
        lappend rows [list $i [format %.2f [expr {([dict get $e dab] - [dict get $e dbb]) * 1e3}]] $bit \
                          [expr {$ts eq "" ? "" : [format %.3f $ts]}]]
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
# glitch: supply-dip sweep of a capture flop beside a kit reference path
#   netlist  SPICE file with .subckt <subckt> (ports include D CLK Q VDD VSS)
#   subckt   canary flop
#   corner   typ | slow
#   dir      run folder
# result: dict rows {{width depth canary_q ref_q} ...} (read 0/1/?) and
#         thr {width {canary <V or ""> ref <V or "">}} (shallowest depth
#         at which the captured 1 is lost; "" = not lost in the sweep)
# Bench: D = 0 captured at 1 ns; D rises at 3 ns (kit buf_1 x2 in the
# reference path: D -> buf -> buf -> sg13g2_dfrbp_1 D, RESET_B high); the
# capturing CLK edge glitch_lead ns after D; VDD of every device of a grid
# point (canary, buffers, reference flop) dips by <depth> for <width> ns from
# the D edge (0.05 ns ramps). All grid points in one transient.
#-----------------------------------------------------------------------
proc ::celab::bits::glitch {netlist subckt corner dir} {
    set c [::celab::sim::corner $corner]; set vdd [dict get $c vdd]
    set ks [::celab::sim::kit_spice]
    set ports [::celab::sim::subckt_ports $netlist $subckt]
    set kp [::celab::sim::subckt_ports $ks sg13g2_dfrbp_1]
    set bp [::celab::sim::subckt_ports $ks sg13g2_buf_1]
    set td 3.0; set tck [expr {$td + [T glitch_lead]}]; set r [T sim_slew]
    set d [::celab::sim::deck_head "celab bits glitch $subckt $corner" $c [list $netlist $ks]]
    append d "Vd d 0 PWL(0 0 ${td}n 0 [expr {$td + $r}]n $vdd)\n"
    append d "Vclk clk 0 PWL(0 0 1n 0 [expr {1 + $r}]n $vdd 2n $vdd [expr {2 + $r}]n 0 ${tck}n 0 [expr {$tck + $r}]n $vdd)\n"
    set k 0; set grid {}; set tend 0
    foreach w [T glitch_widths] {
        foreach dp [T glitch_depths] {
            set lo [expr {$vdd - $dp}]
            set t1 [expr {$td + 0.05}]; set t2 [expr {$td + $w}]; set t3 [expr {$t2 + 0.05}]
            append d "Vs$k s$k 0 PWL(0 $vdd ${td}n $vdd ${t1}n $lo ${t2}n $lo ${t3}n $vdd)\n"
            set map [dict create D d CLK clk Q qc$k]
            append d "Xc$k [lmap p $ports { pnode $p $map s$k }] $subckt\n"
            append d "Xb1_$k [lmap p $bp { pnode $p [dict create A d X b1_$k] s$k }] sg13g2_buf_1\n"
            append d "Xb2_$k [lmap p $bp { pnode $p [dict create A b1_$k X b2_$k] s$k }] sg13g2_buf_1\n"
            append d "Xr$k [lmap p $kp { pnode $p [dict create D b2_$k CLK clk Q qr$k Q_N qrn$k RESET_B s$k] s$k }] sg13g2_dfrbp_1\n"
            lappend grid [list $k $w $dp]
            set tend [expr {max($tend, $t3 + 2.0)}]
            incr k
        }
    }
    foreach g $grid {
        set k [lindex $g 0]
        append d ".meas tran c$k find v(qc$k) at=[expr {$tend - 0.01}]n\n.meas tran r$k find v(qr$k) at=[expr {$tend - 0.01}]n\n"
    }
    append d ".tran 0.01n ${tend}n\n.end\n"
    set res [::celab::sim::spice_run $dir glitch $d]
    set rows {}; set thr [dict create]
    foreach g $grid {
        lassign $g k w dp
        set cq [read_bit [dict get $res c$k] $vdd]; set rq [read_bit [dict get $res r$k] $vdd]
        lappend rows [list $w $dp $cq $rq]
        foreach who {canary ref} q [list $cq $rq] {
            if {![dict exists $thr $w $who]} { dict set thr $w $who "" }
            if {$q ne "1" && [dict get $thr $w $who] eq ""} { dict set thr $w $who $dp }
        }
    }
    return [dict create rows $rows thr $thr]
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
# report_glitch: glitch sweep at both corners
#   cell     canary cell
#   netlist  its netlist; label: what the netlist is
# result: dict pass md
#-----------------------------------------------------------------------
proc ::celab::bits::report_glitch {cell netlist label} {
    set r [::celab::sim::root]
    set md "# $cell: supply-dip capture, canary vs kit reference path\n\n"
    append md "Generated by `tclsh bin/celab bits $cell` (tcl/celab/bits.tcl) on $label.\n"
    append md "Reference: D -> sg13g2_buf_1 -> sg13g2_buf_1 -> sg13g2_dfrbp_1 (RESET_B high), kit `sg13g2_stdcell.spice`\n"
    append md "used in place. D = 0 captured at 1 ns; D rises at 3 ns; the capturing CLK edge [T glitch_lead] ns later.\n"
    append md "The supply of the canary and of the whole reference path dips by <depth> V for <width> ns from\n"
    append md "the D edge (0.05 ns ramps); D and CLK come from ideal sources at full VDD. Q read 2 ns after the\n"
    append md "supply is back (1 > [expr {0.5 + [T sim_margin]}] VDD). Mis-capture = Q not 1. Threshold = shallowest depth that\n"
    append md "mis-captures.\n\n"
    set pass 1; set tab ""; set sum "| corner | width ns | canary threshold V | reference threshold V | canary shallower |\n|---|---|---|---|---|\n"
    foreach cn {typ slow} {
        set g [glitch $netlist $cell $cn [file join $r build bits $cell $cn]]
        append tab "\n[corner_label $cn]:\n\n| width ns | depth V | canary Q | reference Q |\n|---|---|---|---|\n"
        foreach row [dict get $g rows] { append tab "| [join $row { | }] |\n" }
        dict for {w t} [dict get $g thr] {
            set ct [dict get $t canary]; set rt [dict get $t ref]
            set ok [expr {$ct ne "" && $ct > 0 && ($rt eq "" || $ct < $rt)}]
            if {!$ok} { set pass 0 }
            append sum "| [corner_label $cn] | $w | [expr {$ct eq "" ? "none up to [lindex [T glitch_depths] end]" : $ct}] | [expr {$rt eq "" ? "none up to [lindex [T glitch_depths] end]" : $rt}] | [expr {$ok ? "yes" : "NO"}] |\n"
        }
    }
    append md $sum $tab
    append md "\nResult: [expr {$pass ? "pass" : "FAIL"}] (canary threshold above 0 and shallower than the reference at every width and corner).\n"
    return [dict create pass $pass md $md]
}
