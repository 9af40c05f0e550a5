# tcl/celab/charseq.tcl -- Liberty characterisation of the stateful lab cells
#
# The stateful cells (celab_arbiter_1, celab_srpuf_1, celab_mtrng_1,
# celab_glitch_1, celab_alarm_1) are characterised by the same ngspice driver as
# the combinational cells (tcl/celab/char.tcl: run_jobs, deck_head, the kit's
# grid and measurement conventions), one ngspice process per arc sweeping the
# whole grid inside it. What a truth table gives a combinational cell is written
# here per cell in `seqspec` (logic description only, no figures):
#
#   group   the Liberty state group (ff / latch) as the kit writes it
#   func    output pin -> Liberty function (IQ / IQN)
#   clocks  input pins marked "clock : true"
#   states  leakage states: {pin level ...} over inputs and outputs (the
#           outputs' levels are set with .ic, the state is then held by the cell;
#           only where the output is in the storage loop). With pre {pin level}:
#           the inputs start at pre, the clock pins take their level at
#           char_settle (a capture), the others at 2 x char_settle, and Q is
#           the captured value (no .ic). celab_mtrng_1's Q is an inverter
#           outside its latch: its CLK-low state is reached by a CLK fall
#           (pre CLK 1: the latch resolves as in use). ngspice's DC point with
#           CLK low left the latch metastable (+78 nA at typ, -150 nA at fast
#           read as its current); with the trapezoidal rule the current after
#           a CLK fall rang by +-8 nA, with Gear it is steady (T(char_method))
#   arcs    {from to type sense decks}: every deck is one ngspice process;
#           init = level of 'from' at t=0 (edge 1 leaves it, edge 2 returns),
#           side = levels of the other inputs, ic = output levels at t=0,
#           edges = {edge rise|fall ...} output edges measured (other edges of
#           'from' only give its input charge)
#   cons    {pin related type decks}: setup/hold of pin against related by
#           bisection inside one ngspice process per deck; dir = edge of pin
#           (rise_constraint / fall_constraint)
#
# The Verilog model (cells/<cell>/<cell>.v) is the truth these descriptions
# follow; views/README.md gives the modelling choices.

namespace eval ::celab::char {
    variable seqspec
    set seqspec [dict create]
    # NAND-latch pair Q = !(SET_B & Q_N), Q_N = !(RESET_B & Q). No state
    # group and no function: a latch group must name SET_B / RESET_B as its
    # preset / clear, and OpenSTA then makes every arc from them a set/clear
    # arc, keeps one edge of it and disables it unless
    # sta_preset_clear_arcs_enabled is set (seen: report_checks -from B -to Q
    # of celab_arbiter_1 found no path). Without a group the arcs are plain
    # combinational arcs timed at OpenSTA's default settings; the state lives
    # in the Verilog model. An output without a function is never inferred by
    # synthesis (and the cells are dont_use as well)
    dict set seqspec celab_alarm_1 {
        group {}
        func {}
        clocks {}
        states {
            {RESET_B 0 SET_B 0 Q 1 Q_N 1} {RESET_B 0 SET_B 1 Q 0 Q_N 1} {RESET_B 1 SET_B 0 Q 1 Q_N 0}
            {RESET_B 1 SET_B 1 Q 0 Q_N 1} {RESET_B 1 SET_B 1 Q 1 Q_N 0}
        }
        arcs {
            {from SET_B to Q type combinational sense negative_unate decks {{init 1 side {RESET_B 1} ic {Q 0 Q_N 1} edges {1 rise}}}}
            {from RESET_B to Q type combinational sense positive_unate decks {{init 1 side {SET_B 1} ic {Q 1 Q_N 0} edges {1 fall}}}}
            {from RESET_B to Q_N type combinational sense negative_unate decks {{init 1 side {SET_B 1} ic {Q 1 Q_N 0} edges {1 rise}}}}
            {from SET_B to Q_N type combinational sense positive_unate decks {{init 1 side {RESET_B 1} ic {Q 0 Q_N 1} edges {1 fall}}}}
        }
        cons {}
    }
    # celab_alarm_2: the same pair at x2 drive, the same arcs and decks
    dict set seqspec celab_alarm_2 [dict get $seqspec celab_alarm_1]
    # the 3.3 V alarm latch (thick-oxide, its own row): the same latch, arcs and decks
    dict set seqspec celab_alarm_hv_1 [dict get $seqspec celab_alarm_1]
    # the same pair with B in the SET_B place and A in the RESET_B place; the
    # race decision (A rising while B is low, B rising while A is low) is the
    # NAND arc of each side: A->Q_N and B->Q negative_unate (rise: the input
    # falling, fall: the input rising and winning); A->Q, B->Q_N the release
    dict set seqspec celab_arbiter_1 {
        group {}
        func {}
        clocks {}
        states {
            {A 0 B 0 Q 1 Q_N 1} {A 0 B 1 Q 0 Q_N 1} {A 1 B 0 Q 1 Q_N 0}
            {A 1 B 1 Q 0 Q_N 1} {A 1 B 1 Q 1 Q_N 0}
        }
        arcs {
            {from A to Q_N type combinational sense negative_unate decks {{init 0 side {B 0} ic {} edges {1 fall 2 rise}}}}
            {from B to Q type combinational sense negative_unate decks {{init 0 side {A 0} ic {} edges {1 fall 2 rise}}}}
            {from A to Q type combinational sense positive_unate decks {{init 1 side {B 1} ic {Q 1 Q_N 0} edges {1 fall}}}}
            {from B to Q_N type combinational sense positive_unate decks {{init 1 side {A 1} ic {Q 0 Q_N 1} edges {1 fall}}}}
        }
        cons {}
    }
    # RESET_B low presets both sides; the state after release is set by
    # mismatch (model: parameter INIT), so only the RESET_B fall arcs are timed
    dict set seqspec celab_srpuf_1 {
        group {}
        func {}
        clocks {}
        states {{RESET_B 0 Q 1 Q_N 1} {RESET_B 1 Q 0 Q_N 1} {RESET_B 1 Q 1 Q_N 0}}
        arcs {
            {from RESET_B to Q type combinational sense negative_unate decks {{init 1 side {} ic {Q 0 Q_N 1} edges {1 rise}}}}
            {from RESET_B to Q_N type combinational sense negative_unate decks {{init 1 side {} ic {Q 1 Q_N 0} edges {1 rise}}}}
        }
        cons {}
    }
    # CLK high equalises, CLK falling resolves: a falling-edge register whose
    # next state is the model's RESOLVE default (1); Q starts at mid-rail
    # (mid 1). Without an imbalance the extracted latch resolves either way
    # from one grid point to the next (36 rise, 13 fall of 49 at typ) and the
    # table mixed two metastable resolutions (1.7 to 35.8 % off a fine run,
    # negative delays at fast). Each deck therefore gives the latch a defined
    # imbalance, the benches' stated mismatch T(sim_resolve_na) into the latch
    # node that drives Q (imb up: pulled low, Q resolves to 1; imb down: Q
    # resolves to 0), so every point resolves one known way (49 of 49 at typ,
    # either sign): cell_rise from the up deck, cell_fall from the down deck,
    # both CLK 50 % to Q at the far slew threshold (80 % or 20 %); the
    # transition is 65-80 % (35-20 %) scaled to 20-80 %
    dict set seqspec celab_mtrng_1 {
        group {{ff (IQ,IQN)} {clocked_on "!CLK" next_state "1"}}
        func {Q IQ}
        clocks {CLK}
        states {{CLK 0 pre {CLK 1}} {CLK 1}}
        arcs {
            {from CLK to Q type falling_edge sense non_unate decks {
                {init 1 side {} ic {} edges {1 rise} mid 1 imb up}
                {init 1 side {} ic {} edges {1 fall} mid 1 imb down}}}
        }
        cons {}
    }
    # positive-edge D flop without reset (kit sg13g2_dfrbp_1 without RESET_B)
    dict set seqspec celab_glitch_1 {
        group {{ff (IQ,IQN)} {clocked_on "CLK" next_state "D"}}
        func {Q IQ}
        clocks {CLK}
        states {
            {CLK 0 D 0 Q 0} {CLK 0 D 0 Q 1} {CLK 0 D 1 Q 0} {CLK 0 D 1 Q 1}
            {CLK 1 D 0 Q 0 pre {CLK 0 D 0}} {CLK 1 D 0 Q 1 pre {CLK 0 D 1}}
            {CLK 1 D 1 Q 0 pre {CLK 0 D 0}} {CLK 1 D 1 Q 1 pre {CLK 0 D 1}}
        }
        arcs {
            {from CLK to Q type rising_edge sense non_unate decks {
                {init 0 side {D 1} ic {Q 0} edges {1 rise}}
                {init 0 side {D 0} ic {Q 1} edges {1 fall}}}}
        }
        cons {
            {pin D related CLK type setup_rising dir rise}
            {pin D related CLK type setup_rising dir fall}
            {pin D related CLK type hold_rising dir rise}
            {pin D related CLK type hold_rising dir fall}
        }
    }
    # kit flops and latches are not described here: their Q is an output
    # buffer outside the storage loop, so the decks' .ic on Q does not set
    # their state (tried on sg13g2_dfrbp_1: Q returned to the stored value
    # at t = 0 and no clock->Q edge was seen); reports/compare*.md gives the
    # kit's own Liberty values for them
}

#-----------------------------------------------------------------------
# seq_spec: the stateful description of a cell
#   cell   cell name
# result: seqspec entry ("" when the cell has none)
#-----------------------------------------------------------------------
proc ::celab::char::seq_spec {cell} {
    variable seqspec
    if {[dict exists $seqspec $cell]} { return [dict get $seqspec $cell] }
    return ""
}

#-----------------------------------------------------------------------
# seq_node: deck node of a cell port in a stateful deck
#   desc   cell description; p port; from/to the arc's pins (or "")
#   extra  dict pin -> node overriding the default
# result: node name (vdd, 0, in, out, side_<p>, other_<p>)
#-----------------------------------------------------------------------
proc ::celab::char::seq_node {desc p from to {extra {}}} {
    set u [string toupper $p]
    set ins [dict get $desc inputs]; set pins [concat $ins [dict get $desc outputs]]
    dict for {k v} $extra { if {[string equal -nocase $k $p]} { return $v } }
    if {$u in $::celab::sim::supplies_hi} { return vdd }
    if {$u in $::celab::sim::supplies_lo || $u in {VSUBS SUB}} { return vss }
    if {[string equal -nocase $p $from]} { return in }
    if {[string equal -nocase $p $to]} { return out }
    if {[lsearch -nocase -exact $ins $p] >= 0} { return [string tolower side_$p] }
    if {[lsearch -nocase -exact $pins $p] >= 0} { return [string tolower other_$p] }
    error "[dict get $desc name]: port $p is not a pin"
}

#-----------------------------------------------------------------------
# seq_ic: .ic text for output levels
#   desc vdd from to ic(dict pin -> 0|1)
# result: ".ic ..." line or ""
#-----------------------------------------------------------------------
proc ::celab::char::seq_ic {desc vdd from to ic {extra {}}} {
    set l {}
    dict for {p x} $ic { lappend l "v([seq_node $desc $p $from $to $extra])=[expr {$x * $vdd}]" }
    return [expr {[llength $l] ? ".ic [join $l { }]\n" : ""}]
}

#-----------------------------------------------------------------------
# seq_arc_deck: one ngspice process sweeping one deck of a stateful arc over a
#       slew x load grid (alter, tran per point; every point starts from the
#       deck's .ic state)
#   desc arc deck corner   cell description, arc and deck of its seqspec, corner
#   slews loads            grid (ns, pF)
# result: dict text pts (k,l -> t1 t2 tstop) edges; measurement names as
#         arc_deck: d t qa qb ca cb s per edge 1|2 (d, t only for measured edges)
#-----------------------------------------------------------------------
proc ::celab::char::seq_arc_deck {desc arc deck corner slews loads} {
    set vdd [dict get $corner vdd]
    set from [dict get $arc from]; set to [dict get $arc to]
    set init [dict get $deck init]
    set edges [dict get $deck edges]
    set mid [expr {[dict exists $deck mid] && [dict get $deck mid]}]
    set span [expr {[T meas_slew_hi] - [T meas_slew_lo]}]
    set h [expr {$vdd / 2.0}]
    set lo [expr {$vdd * [T meas_slew_lo]}]; set hi [expr {$vdd * [T meas_slew_hi]}]
    set d [::celab::sim::deck_head "celab char [dict get $desc name] $from->$to [dict get $corner name]" $corner [list [dict get $desc netlist]]]
    set t1 0.5
    set v0 [expr {$init * $vdd}]; set v1 [expr {(1 - $init) * $vdd}]
    append d "Vin in 0 PULSE($v0 $v1 ${t1}n 0.1n 0.1n 1n 1u)\n"
    foreach i [dict get $desc inputs] {
        if {$i eq $from} continue
        if {![dict exists $deck side $i]} { error "[dict get $desc name]: deck of $from->$to does not set $i" }
        append d "V$i side_[string tolower $i] 0 [expr {[dict get $deck side $i] * $vdd}]\n"
    }
    set nl [lmap p [dict get $desc ports] { seq_node $desc $p $from $to }]
    append d "Xdut [join $nl { }] [dict get $desc subckt]\n"
    append d "Cl out 0 1f\n" [step_src] [sense_src]
    append d [seq_ic $desc $vdd $from $to [dict get $deck ic]]
    if {[dict exists $deck imb]} { append d [imb_src $desc $to [dict get $deck imb]] }
    append d ".control\n"
    set pts [dict create]
    set ie1 [expr {$init ? "fall" : "rise"}]; set ie2 [expr {$init ? "rise" : "fall"}]
    set k 0
    foreach s $slews {
        set r [expr {$s / $span}]
        set l 0
        foreach c $loads {
            set t2 [expr {$t1 + $r + [settle $c $loads]}]
            set tstop [expr {$t2 + $r + [settle $c $loads]}]
            dict set pts $k,$l [dict create t1 $t1 t2 $t2 tstop $tstop]
            set id ${k}_$l
            append d [format "alter @Vin\[pulse\] = \[ %s %s %.6gn %.6gn %.6gn %.6gn 1u \]\nalter Cl = %.6gp\n" $v0 $v1 $t1 $r $r [expr {$t2 - $t1 - $r}] $c]
            if {[dict exists $deck imb]} {
                # the imbalance starts at the clock's 50 % crossing (imb_src)
                append d [format "alter @I_imb\[pulse\] = \[ 0 %s %.6gn 1p 1p 1u 2u \]\n" [imb_na $deck] $t1]
            }
            append d [tran_line $tstop]
            foreach q {1 2} t [list $t1 $t2] ie [list $ie1 $ie2] te [list $t2 $tstop] {
                set tb [format %.6gn [expr {$te - 0.01}]]
                if {[dict exists $edges $q]} {
                    set e [dict get $edges $q]
                    set va [expr {$e eq "rise" ? $lo : $hi}]; set vb [expr {$e eq "rise" ? $hi : $lo}]
                    if {$mid} {
                        # output starts at mid-rail and resolves either way: delay to
                        # the far slew threshold it reaches, transition from the last
                        # crossing of halfway between 50 % and that threshold to it
                        # (scaled to 20-80 % in seq_assemble); one of the two
                        # directions is measured, the other fails
                        set th [T meas_delay_th]
                        foreach x {rise fall} vx [list $hi $lo] vm [list [expr {$vdd * ($th + [T meas_slew_hi]) / 2.0}] [expr {$vdd * ($th + [T meas_slew_lo]) / 2.0}]] {
                            set sx [string index $x 0]
                            append d "meas tran d${q}${sx}_$id trig v(in) val=$h td=${t}n $ie=1 targ v(out) val=$vx td=${t}n $x=1\n"
                            append d "meas tran t${q}${sx}_$id trig v(out) val=$vm td=${t}n $x=last targ v(out) val=$vx td=${t}n $x=1\n"
                        }
                    } else {
                        append d "meas tran d${q}_$id trig v(in) val=$h td=${t}n $ie=1 targ v(out) val=$h td=${t}n $e=1\n"
                        append d "meas tran t${q}_$id trig v(out) val=$va td=${t}n $e=1 targ v(out) val=$vb td=${t}n $e=1\n"
                    }
                }
                append d [state_meas $q $id $t $tb $r]
            }
            incr l
        }
        incr k
    }
    append d ".endc\n.end\n"
    return [dict create text $d pts $pts edges $edges]
}

#-----------------------------------------------------------------------
# imb_src: the defined imbalance of a metastable deck: T(sim_resolve_na) (the
#       mismatch the benches state) into the latch node that drives the
#       output, i.e. the gate net of the transistors whose drain or source is
#       the output pin in the extracted netlist (one net, else an error);
#       up: drawn out of that node (it falls, an inverting output rises),
#       down: pushed into it. It starts at the clock edge's 50 % crossing
#       (seq_arc_deck alters its pulse per grid point): applied during
#       equalisation it moved Q off mid-rail before the edge (1000 nA at typ:
#       Q above 65 % at the edge, no resolution to measure)
#   desc   cell description; out  output pin; dir  up | down
# result: deck text (one current source on the subcircuit's internal node)
#-----------------------------------------------------------------------
proc ::celab::char::imb_src {desc out dir} {
    set f [open [dict get $desc netlist]]; set t [read $f]; close $f
    set gates {}
    foreach line [split $t \n] {
        if {![regexp -nocase {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_\w+mos} $line -> dn gn sn]} continue
        if {[string equal -nocase $dn $out] || [string equal -nocase $sn $out]} { lappend gates [string tolower $gn] }
    }
    set gates [lsort -unique $gates]
    if {[llength $gates] != 1} { error "[dict get $desc name]: the output $out is driven by gates [join $gates {, }], not one latch node" }
    # from the node to the cell's VSS (up) or from its VDD into the node
    # (down): once resolved the current loops through the transistor that
    # holds the node at that rail, so the supply sense (Vdd, Vss) reads no
    # static current from it (a source to ground read -0.0066 pJ internal
    # energy at fast_1p32V, [0][0])
    set n xdut.[lindex $gates 0]
    set nodes [expr {$dir eq "up" ? "$n vss" : "vdd $n"}]
    return "I_imb $nodes PULSE(0 [imb_na [dict create imb $dir]] 1u 1p 1p 1u 2u)\n"
}
proc ::celab::char::imb_na {deck} {
    return [format %gn [T char_imb_na]]
}

#-----------------------------------------------------------------------
# cons_deck: setup or hold of a data pin against a clock edge, a 4x4 grid
#       (data slew x clock slew) in one ngspice process; per point a reference
#       run (data edge char_cons_hi away from the clock on the safe side) gives
#       the clock->Q delay dref, then char_cons_bisect bisection runs of the
#       data-to-clock time x between char_cons_lo and char_cons_hi. A run
#       passes when Q has crossed 50 % towards the captured value by
#       CLK50 + dref x (1 + char_pushout) and is still there at the end.
#       setup: data edge x before CLK 50 %, captured value = data's new level;
#       hold:  data edge x after CLK 50 %, captured value = data's old level.
#       The first run is a data edge at the kit's reference slew (meas_slew)
#       far from the clock: the data pin's input charge.
#   desc cs corner   cell description, cons entry of its seqspec, corner
#   dslews cslews    grid (ns): data (index_1), clock (index_2)
# result: dict text; measurements x_<k>_<l> (ns), cqa/cqb (input charge)
#-----------------------------------------------------------------------
proc ::celab::char::cons_deck {desc cs corner dslews cslews} {
    set vdd [dict get $corner vdd]
    set pin [dict get $cs pin]; set rel [dict get $cs related]
    set setup [string match setup_* [dict get $cs type]]
    set rising [string match *_rising [dict get $cs type]]
    set dir [dict get $cs dir]
    set span [expr {[T meas_slew_hi] - [T meas_slew_lo]}]
    set h [expr {$vdd / 2.0}]
    set dv0 [expr {$dir eq "rise" ? 0 : $vdd}]; set dv1 [expr {$dir eq "rise" ? $vdd : 0}]
    # captured value
    set cap [expr {$setup ? ($dir eq "rise") : ($dir ne "rise")}]
    set cv0 [expr {$rising ? 0 : $vdd}]; set cv1 [expr {$rising ? $vdd : 0}]
    set lo [T char_cons_lo]; set hi [T char_cons_hi]
    # per point: CLK 50 % at tc, late enough for the earliest data edge of the
    # bracket; setup runs end char_cons_settle after the clock edge (a data
    # edge later than that cannot be captured), hold runs after the latest
    # data edge of the bracket
    set load [expr {[lindex [dict get [grid] load] 3] * [dict get $desc drive]}]
    set out [lindex [dict get $desc outputs] 0]
    set d [::celab::sim::deck_head "celab cons [dict get $desc name] $pin [dict get $cs type] $dir [dict get $corner name]" $corner [list [dict get $desc netlist]]]
    append d "Vin in 0 PULSE($cv0 $cv1 1u 0.1n 0.1n 1u 2u)\n"
    append d "Vd dn 0 PULSE($dv0 $dv1 1u 0.1n 0.1n 1u 2u)\n"
    foreach i [dict get $desc inputs] {
        if {$i in [list $pin $rel]} continue
        if {![dict exists $cs side $i]} { error "[dict get $desc name]: cons_deck has no level for $i" }
        append d "V$i side_[string tolower $i] 0 [expr {[dict get $cs side $i] * $vdd}]\n"
    }
    # VSS on ground (no supply sense in a constraint deck)
    set ex [dict create $pin dn]
    foreach p [dict get $desc ports] {
        if {[string toupper $p] in [concat $::celab::sim::supplies_lo VSUBS SUB]} { dict set ex $p 0 }
    }
    set nl [lmap p [dict get $desc ports] { seq_node $desc $p $rel $out $ex }]
    append d "Xdut [join $nl { }] [dict get $desc subckt]\n"
    append d [format "Cl out 0 %.6gp\n" $load]
    append d "Fqi 0 qi Vd 1e12\nCqi qi 0 1\nRqi qi 0 1e15\n.ic v(qi)=0\n"
    append d [seq_ic $desc $vdd $rel $out [dict create $out [expr {1 - $cap}]] [dict create $pin dn]]
    set ce [expr {$cap ? "rise" : "fall"}]
    set cmp [expr {$cap ? ">" : "<"}]
    set ds [expr {$setup ? -1 : 1}]
    append d ".control\n"
    # input charge of the data pin: one edge at meas_slew, clock far away
    set r [expr {[T meas_slew] / $span}]
    set td [T char_t0]
    append d [format "alter @Vd\[pulse\] = \[ %s %s %.6gn %.6gn %.6gn 1u 2u \]\n" $dv0 $dv1 $td $r $r]
    append d [format "alter @Vin\[pulse\] = \[ %s %s 1u 0.1n 0.1n 1u 2u \]\n" $cv0 $cv1]
    append d [format "tran %.6gn %.6gn\n" [T char_cons_tstep] [expr {$td + $r + [T char_cons_settle]}]]
    append d [format "meas tran cqa find v(qi) at=%.6gn\nmeas tran cqb find v(qi) at=%.6gn\n" $td [expr {$td + $r}]]
    set k 0
    foreach sd $dslews {
        set rd [expr {$sd / $span}]
        set l 0
        foreach sc $cslews {
            set rc [expr {$sc / $span}]
            set id ${k}_$l
            if {$setup} {
                set tc [expr {[T char_t0] + $hi + $rd / 2.0 + $rc / 2.0}]
                set tstop [expr {$tc + $rc / 2.0 + [T char_cons_settle]}]
            } else {
                set tc [expr {[T char_t0] - $lo + $rd / 2.0 + $rc / 2.0}]
                set tstop [expr {$tc + $hi + $rd / 2.0 + [T char_cons_settle]}]
            }
            set tb [format %.6gn [expr {$tstop - 0.01}]]
            append d [format "alter @Vin\[pulse\] = \[ %s %s %.6gn %.6gn %.6gn 1u 2u \]\n" $cv0 $cv1 [expr {$tc - $rc / 2.0}] $rc $rc]
            # reference: data edge hi on the safe side. Vectors that must
            # outlive a tran live in the const plot (every tran makes a new
            # current plot; const vectors are seen from all of them), and the
            # finished tran plots are destroyed
            append d "setplot const\nlet x = $hi\n"
            append d [format "let tds = (%.6g + %d * x - %.6g) * 1e-9\n" $tc $ds [expr {$rd / 2.0}]]
            append d [format "alter @Vd\[pulse\] = \[ %s %s \$&tds %.6gn %.6gn 1u 2u \]\n" $dv0 $dv1 $rd $rd]
            append d [format "tran %.6gn %.6gn\n" [T char_cons_tstep] $tstop]
            append d [format "meas tran dref_%s trig v(in) val=%s td=%.6gn %s=1 targ v(out) val=%s td=%.6gn %s=1\n" \
                          $id $h [expr {$tc - $rc}] [expr {$rising ? "rise" : "fall"}] $h [expr {$tc - $rc}] $ce]
            append d [format "let tchk = %.6g + dref_%s * (1 + %s)\nset tck = \"\$&tchk\"\ndestroy all\n" [expr {$tc * 1e-9}] $id [T char_pushout]]
            append d "setplot const\nlet tchkc = \$tck\nlet lo = $lo\nlet hi = $hi\nlet n = 0\n"
            append d "while n < [T char_cons_bisect]\n"
            append d "  setplot const\n  let x = (lo + hi) / 2\n"
            append d [format "  let tds = (%.6g + %d * x - %.6g) * 1e-9\n" $tc $ds [expr {$rd / 2.0}]]
            append d [format "  alter @Vd\[pulse\] = \[ %s %s \$&tds %.6gn %.6gn 1u 2u \]\n" $dv0 $dv1 $rd $rd]
            if {$setup} {
                append d [format "  tran %.6gn %.6gn\n" [T char_cons_tstep] $tstop]
                append d "  meas tran qc find v(out) at=\$tck\n  meas tran qe find v(out) at=$tb\n"
            } else {
                # hold: the run ends char_cons_settle after the later of the data
                # edge and the push-out check (not after the bracket's end)
                append d [format "  let tst = (%.6g + x + %.6g + %s) * 1e-9\n" $tc [expr {$rd / 2.0}] [T char_cons_settle]]
                append d [format "  if tst < tchkc + %s\n    let tst = tchkc + %s\n  end\n  let tbb = tst - 1e-11\n" \
                              [expr {[T char_cons_settle] * 1e-9}] [expr {[T char_cons_settle] * 1e-9}]]
                append d [format "  tran %.6gn \$&tst\n" [T char_cons_tstep]]
                append d "  meas tran qc find v(out) at=\$tck\n  meas tran qe find v(out) at=\$&tbb\n"
            }
            append d "  let pf = 0\n  if qc $cmp $h\n    if qe $cmp $h\n      let pf = 1\n    end\n  end\n"
            append d "  set pfs = \"\$&pf\"\n  destroy all\n  setplot const\n"
            append d "  if \$pfs > 0.5\n    let hi = x\n  else\n    let lo = x\n  end\n"
            append d "  let n = n + 1\nend\n"
            append d "setplot const\nlet x_$id = hi\nprint x_$id\n"
            # the bracket's ends must be a fail and a pass: a result at an end
            # means the bracket did not hold the boundary
            append d "let e_$id = lo\nprint e_$id\n"
            incr l
        }
        incr k
    }
    append d ".endc\n.end\n"
    return [dict create text $d]
}

#-----------------------------------------------------------------------
# seq_when: a Liberty 'when' of a state (kit style, inputs then outputs)
#   desc st   cell description, state dict pin -> 0|1
# result: text such as "!RESET_B&SET_B&Q&!Q_N"
#-----------------------------------------------------------------------
proc ::celab::char::seq_when {desc st} {
    set l {}
    foreach p [concat [dict get $desc inputs] [dict get $desc outputs]] {
        if {[dict exists $st $p]} { lappend l [expr {[dict get $st $p] ? $p : "!$p"}] }
    }
    return [join $l &]
}

#-----------------------------------------------------------------------
# seq_leak_deck: supply current of every leakage state of a stateful cell,
#       the outputs set by .ic and read char_settle ns after release
#   desc corner
# result: deck text; measurements l_<n> in the order of the spec's states
#-----------------------------------------------------------------------
proc ::celab::char::seq_leak_deck {desc corner} {
    set vdd [dict get $corner vdd]
    set spec [seq_spec [dict get $desc name]]
    set d [::celab::sim::deck_head "celab leak [dict get $desc name] [dict get $corner name]" $corner [list [dict get $desc netlist]]]
    set n 0; set ic {}; set tend [T char_settle]
    set ts [T char_settle]
    set r [expr {[T meas_slew] / ([T meas_slew_hi] - [T meas_slew_lo])}]
    foreach st [dict get $spec states] {
        append d "Vdd_$n vdd_$n 0 $vdd\n"
        set pre [expr {[dict exists $st pre] ? [dict get $st pre] : ""}]
        foreach i [dict get $desc inputs] {
            set v1 [expr {[dict get $st $i] * $vdd}]
            if {[dict exists $pre $i]} {
                # step at char_settle (clock pins) or 2 x char_settle (others)
                set v0 [expr {[dict get $pre $i] * $vdd}]
                set t0 [expr {($i in [dict get $spec clocks] ? 1 : 2) * $ts}]
                append d [format "V${i}_$n [string tolower ${i}_$n] 0 PWL(0 %s %.6gn %s %.6gn %s)\n" $v0 $t0 $v0 [expr {$t0 + $r}] $v1]
            } else {
                append d "V${i}_$n [string tolower ${i}_$n] 0 $v1\n"
            }
        }
        append d "X$n [join [nodes $desc $n vdd_$n] { }] [dict get $desc subckt]\n"
        foreach o [dict get $desc outputs] {
            append d "Cl_${o}_$n [string tolower ${o}_$n] 0 1f\n"
            if {[dict exists $st $o] && $pre eq ""} { lappend ic "v([string tolower ${o}_$n])=[expr {[dict get $st $o] * $vdd}]" }
        }
        set tm [expr {$pre eq "" ? $ts : 3 * $ts}]
        if {$tm > $tend} { set tend $tm }
        append d [format ".meas tran l_$n find i(Vdd_$n) at=%.6gn\n" $tm]
        # the state really reached: each output's level at the reading
        foreach o [dict get $desc outputs] {
            if {[dict exists $st $o]} { append d [format ".meas tran o_${n}_$o find v([string tolower ${o}_$n]) at=%.6gn\n" $tm] }
        }
        incr n
    }
    if {[llength $ic]} { append d ".ic [join $ic { }]\n" }
    # Gear integration: the trapezoidal rule rings in the capacitor currents
    # of the held state (tens of nA either sign, read as negative leakage);
    # Gear damps it and the reading is steady to 4 digits (T(char_method))
    append d [format ".options method=%s reltol=%s chgtol=%s\n" [T char_method] [T char_reltol] [T char_chgtol]]
    append d [format ".tran %.6gn %.6gn\n.end\n" [T char_leak_tstep] $tend]
    return $d
}

#-----------------------------------------------------------------------
# seq_plan: the ngspice jobs of one stateful cell at one corner
#   desc c dir slews loads   (as plan)
#   arcsel   arc indices to run (default all) ; cons 1|0 (setup/hold decks)
# result: jobs {dir name text tag}; tags: leak | seq <arc> <deck> slews loads dk
#         | cons <n> dslews cslews
#-----------------------------------------------------------------------
proc ::celab::char::seq_plan {desc c dir slews loads {arcsel ""} {withcons 1} {withleak 1}} {
    set spec [seq_spec [dict get $desc name]]
    set jobs {}
    if {$withcons} {
        set g [grid]
        set n 0
        foreach cs [dict get $spec cons] {
            set dk [cons_deck $desc $cs $c [dict get $g cons] [dict get $g cons]]
            lappend jobs [list $dir cons${n}_[dict get $cs pin]_[dict get $cs type]_[dict get $cs dir] [dict get $dk text] \
                              [list cons $n [dict get $g cons] [dict get $g cons]]]
            incr n
        }
    }
    if {$withleak} { lappend jobs [list $dir leak [seq_leak_deck $desc $c] leak] }
    set n 0
    foreach a [dict get $spec arcs] {
        if {$arcsel eq "" || $n in $arcsel} {
            set vi 0
            foreach dd [dict get $a decks] {
                set dk [seq_arc_deck $desc $a $dd $c $slews $loads]
                lappend jobs [list $dir arc${n}_[dict get $a from]_[dict get $a to]_$vi [dict get $dk text] [list seq $n $vi $slews $loads $dk]]
                incr vi
            }
        }
        incr n
    }
    return $jobs
}

#-----------------------------------------------------------------------
# seq_assemble: the characterisation result of a stateful cell at a corner
#   desc cn jobs results   seq_plan jobs and run_jobs results
#   partial  1: a subset of the decks (re-simulation): input capacitances
#            that were not measured are left out instead of an error
# result: dict as assemble, plus kind seq, group, func, clocks and
#         arcs {{from to type sense slews loads <tables present>}},
#         cons {{pin related type dslews cslews rise_constraint|fall_constraint}}
#-----------------------------------------------------------------------
proc ::celab::char::seq_assemble {desc cn jobs results {partial 0}} {
    set c [corner $cn]; set vdd [dict get $c vdd]
    set name [dict get $desc name]
    set spec [seq_spec $name]
    set ins [dict get $desc inputs]; set outs [dict get $desc outputs]
    set r [dict create name $name kind seq sites [dict get $desc sites] \
               area [dict get $desc area] footprint [dict get $desc footprint] corner $cn vdd $vdd \
               inputs $ins outputs $outs group [dict get $spec group] func [dict get $spec func] \
               clocks [dict get $spec clocks] leak {} leak_avg 0 pins {} arcs {} cons {}]
    set arcl [dict get $spec arcs]
    set capr [dict create]; set tabs [dict create]; set meta [dict create]; set cons [dict create]
    foreach j $jobs m $results {
        set tag [lindex $j 3]
        set where "see [lindex $j 0]/[lindex $j 1].log"
        switch -- [lindex $tag 0] {
            leak {
                set lk {}; set n 0
                foreach st [dict get $spec states] {
                    if {![dict exists $m l_$n]} { error "$name $cn: no leakage of state $n ($where)" }
                    foreach o $outs {
                        if {![dict exists $st $o]} continue
                        set ov [dict get $m [string tolower o_${n}_$o]]
                        if {abs($ov - [dict get $st $o] * $vdd) > $vdd / 2.0} {
                            error "$name $cn: leakage state [seq_when $desc $st] not held ($o = $ov V; $where)"
                        }
                    }
                    lappend lk [seq_when $desc $st] [expr {-[dict get $m l_$n] * $vdd * 1e12}]
                    incr n
                }
                dict set r leak $lk
                set vals [dict values $lk]
                dict set r leak_avg [expr {[tcl::mathop::+ {*}$vals] / double([llength $vals])}]
            }
            cons {
                lassign $tag - n dsl csl
                set cs [lindex [dict get $spec cons] $n]
                set span [expr {[T meas_slew_hi] - [T meas_slew_lo]}]
                set res [expr {([T char_cons_hi] - [T char_cons_lo]) / double(1 << [T char_cons_bisect])}]
                set tab {}
                for {set k 0} {$k < [llength $dsl]} {incr k} {
                    set row {}
                    for {set l 0} {$l < [llength $csl]} {incr l} {
                        foreach x {x e} { if {![dict exists $m ${x}_${k}_$l]} { error "$name $cn [dict get $cs type] [dict get $cs dir]: no result at $k,$l ($where)" } }
                        set x [dict get $m x_${k}_$l]
                        if {$x > [T char_cons_hi] - 1.5 * $res || [dict get $m e_${k}_$l] < [T char_cons_lo] + 1.5 * $res} {
                            error "$name $cn [dict get $cs type] [dict get $cs dir]: boundary at the bracket end ($x ns at $k,$l; $where)"
                        }
                        lappend row $x
                    }
                    lappend tab $row
                }
                set key [list [dict get $cs pin] [dict get $cs related] [dict get $cs type]]
                dict set cons $key [dict get $cs dir]_constraint $tab
                dict set cons $key dslews $dsl
                dict set cons $key cslews $csl
                foreach x {cqa cqb} { if {![dict exists $m $x]} { error "$name $cn: no input charge of [dict get $cs pin] ($where)" } }
                dict lappend capr [dict get $cs pin] [dict get $cs dir] \
                    [expr {([dict get $cs dir] eq "rise" ? -1 : 1) * ([dict get $m cqb] - [dict get $m cqa]) / $vdd}]
            }
            seq {
                lassign $tag - n vi slews loads dk
                set a [lindex $arcl $n]
                set dd [lindex [dict get $a decks] $vi]
                if {![dict exists $tabs $n]} { dict set tabs $n [dict create] }
                set tab [dict get $tabs $n]
                set edges [dict get $dk edges]
                set init [dict get $dd init]
                for {set k 0} {$k < [llength $slews]} {incr k} {
                    for {set l 0} {$l < [llength $loads]} {incr l} {
                        set id ${k}_$l
                        set cl [lindex $loads $l]
                        set pt [dict get $dk pts $k,$l]
                        foreach q {1 2} w [list [expr {[dict get $pt t2] - [dict get $pt t1]}] [expr {[dict get $pt tstop] - [dict get $pt t2]}]] {
                            set mid [expr {[dict exists $dd mid] && [dict get $dd mid]}]
                            set need {qa qb ga gb ca cb s}
                            if {[dict exists $edges $q]} {
                                if {$mid} {
                                    # resolved either way: the direction it took
                                    set upd 0
                                    foreach sx {r f} {
                                        if {[dict exists $m d${q}${sx}_$id] && [dict exists $m t${q}${sx}_$id]} {
                                            set upd [expr {$sx eq "r"}]
                                            dict set m d${q}_$id [dict get $m d${q}${sx}_$id]
                                            dict set m t${q}_$id [dict get $m t${q}${sx}_$id]
                                        }
                                    }
                                }
                                lappend need d t
                            }
                            set miss ""
                            foreach x $need {
                                if {![dict exists $m ${x}${q}_$id]} { set miss $x; break }
                                set $x [dict get $m ${x}${q}_$id]
                            }
                            if {$miss ne ""} {
                                set why "measurement ${miss}${q}_$id failed (slew [lindex $slews $k], load $cl; $where)"
                                # a clock edge the cell cannot follow (no output edge):
                                # the clock pin's max_transition ends below that slew
                                if {[dict get $a from] in [dict get $spec clocks] && $k > 3} {
                                    set fk [expr {[dict exists $r failk [dict get $a from]] ? min($k, [dict get $r failk [dict get $a from]]) : $k}]
                                    dict set r failk [dict get $a from] $fk
                                    dict set r failwhy [dict get $a from] $why
                                    continue
                                }
                                error "$name $cn [dict get $a from]->[dict get $a to]: $why"
                            }
                            # input edge q rises when the input starts low (q=1) or high (q=2)
                            set irise [expr {($q == 1) == ($init == 0)}]
                            if {abs([lindex $slews $k] - [T meas_slew]) < 1e-9 && abs($cl - [T meas_load] * [dict get $desc drive]) < 1e-9} {
                                dict lappend capr [dict get $a from] [expr {$irise ? "rise" : "fall"}] \
                                    [expr {($irise ? -1 : 1) * ($cb - $ca) / $vdd}]
                            }
                            if {![dict exists $edges $q]} continue
                            set dirs [list [dict get $edges $q]]
                            if {$mid} {
                                # measured from halfway between 50 % and the far threshold
                                set t [expr {$t * ([T meas_slew_hi] - [T meas_slew_lo]) / (([T meas_slew_hi] - [T meas_delay_th]) / 2.0)}]
                                if {[dict exists $dd imb]} {
                                    # a defined imbalance: the deck's own direction only
                                    if {$upd != ([dict get $dd imb] eq "up")} {
                                        error "$name $cn [dict get $a from]->[dict get $a to]: imbalance [dict get $dd imb] resolved the other way at $id ($where)"
                                    }
                                } else {
                                    # the resolution time is the time to a valid level either way
                                    set dirs {rise fall}
                                }
                            }
                            foreach dir $dirs {
                            # internal energy (edge_energy); a resolution from
                            # mid-rail swings the load by half
                            set e [edge_energy $qa $qb $ga $gb $s [expr {$w - 0.01}] $vdd $cl [expr {$mid ? 1 - [T meas_delay_th] : 1}]]
                            foreach {key val} [list cell_$dir [expr {$d * 1e9}] ${dir}_transition [expr {$t * 1e9}] ${dir}_power $e] {
                                if {![dict exists $tab $key]} { dict set tab $key [lrepeat [llength $slews] [lrepeat [llength $loads] ""]] }
                                set old [lindex [dict get $tab $key] $k $l]
                                if {$old eq "" || $val > $old} {
                                    set tt [dict get $tab $key]; lset tt $k $l $val; dict set tab $key $tt
                                }
                            }
                            }
                        }
                    }
                }
                dict set tabs $n $tab
                dict set meta $n [list $a $slews $loads]
            }
        }
    }
    foreach n [lsort -integer [dict keys $tabs]] {
        lassign [dict get $meta $n] a slews loads
        set tb [dict get $tabs $n]
        # a clock slew at which the output moves before the clock's 50 %
        # crossing (negative delay: celab_mtrng_1's equaliser opens near
        # 75 % of a falling CLK, so a slow CLK starts the resolution early):
        # the 50 % delay model does not describe the cell there, so the
        # tables stop at the slew below, as for a clock the cell cannot follow
        set from [dict get $a from]
        if {$from in [dict get $spec clocks]} {
            foreach q {cell_rise cell_fall} {
                if {![dict exists $tb $q]} continue
                set k 0
                foreach row [dict get $tb $q] {
                    if {[llength [lmap v $row {expr {$v ne "" && $v < 0 ? $v : [continue]}}]]} {
                        if {$k <= 3} { error "$name $cn $from->[dict get $a to]: negative $q at clock slew [lindex $slews $k] ($k), at or below the reference point" }
                        if {![dict exists $r failk $from] || $k < [dict get $r failk $from]} {
                            dict set r failk $from $k
                            dict set r failwhy $from "negative $q from clock slew [lindex $slews $k] ns: Q moves before the clock's 50 % crossing"
                        }
                        break
                    }
                    incr k
                }
            }
        }
        if {[dict exists $r failk [dict get $a from]]} {
            # tables end at the last clock slew with every grid point measured
            set fk [dict get $r failk [dict get $a from]]
            set slews [lrange $slews 0 $fk-1]
            dict for {q v} $tb { dict set tb $q [lrange $v 0 $fk-1] }
        }
        dict lappend r arcs [dict merge [dict create from [dict get $a from] to [dict get $a to] \
                                           type [dict get $a type] sense [dict get $a sense] slews $slews loads $loads] $tb]
    }
    dict set r maxtran {}
    if {[dict exists $r failk]} {
        dict for {p fk} [dict get $r failk] {
            dict set r maxtran $p [lindex [dict get [grid] slew] $fk-1]
            puts "lib: $name $cn: $p max_transition [dict get $r maxtran $p]: [dict get $r failwhy $p]"
        }
    }
    dict for {key x} $cons {
        lassign $key pin rel type
        dict lappend r cons [dict merge [dict create pin $pin related $rel type $type] $x]
    }
    foreach i $ins {
        if {$partial && ![dict exists $capr $i]} continue
        if {![dict exists $capr $i]} { error "$name $cn: no input charge of $i" }
        set rr {}; set ff {}
        foreach {e v} [dict get $capr $i] { if {$e eq "rise"} { lappend rr $v } else { lappend ff $v } }
        if {![llength $rr] || ![llength $ff]} { error "$name $cn: input charge of $i on one edge only" }
        dict set r pins $i [dict create rise [expr {[tcl::mathfunc::max {*}$rr]}] fall [expr {[tcl::mathfunc::max {*}$ff]}]]
    }
    return $r
}

#-----------------------------------------------------------------------
# lib_cell_seq: the Liberty cell group of a characterised stateful cell
#   r      result dict (seq_assemble)
# result: text (kit order: leakage, output pins, input pins, state group)
#-----------------------------------------------------------------------
proc ::celab::char::lib_cell_seq {r} {
    set t "  cell ([dict get $r name]) \{\n"
    append t "    area : [num [dict get $r area]];\n"
    append t "    cell_footprint : \"[dict get $r footprint]\";\n"
    append t "    cell_leakage_power : [num [dict get $r leak_avg]];\n"
    append t [dont_use_attr [dict get $r name]]
    foreach {w v} [dict get $r leak] {
        append t "    leakage_power () \{\n      value : [num $v];\n      when : \"$w\";\n    \}\n"
    }
    set a0 [lindex [dict get $r arcs] 0]
    set maxc [num [lindex [dict get $a0 loads] end]]
    foreach o [dict get $r outputs] {
        append t "    pin ($o) \{\n      direction : \"output\";\n"
        if {[dict exists $r func $o]} { append t "      function : \"[dict get $r func $o]\";\n" }
        append t "      min_capacitance : [num [lindex [dict get $a0 loads] 0]];\n"
        append t "      max_capacitance : $maxc;\n"
        foreach a [dict get $r arcs] {
            if {[dict get $a to] ne $o} continue
            append t "      timing () \{\n        related_pin : \"[dict get $a from]\";\n"
            append t "        timing_sense : [dict get $a sense];\n        timing_type : [dict get $a type];\n"
            foreach q {cell_rise rise_transition cell_fall fall_transition} {
                if {[dict exists $a $q]} {
                    append t [lib_table "        " $q TIMING_DELAY_7x7ds1 [dict get $a slews] [dict get $a loads] [dict get $a $q]]
                }
            }
            append t "      \}\n"
        }
        foreach a [dict get $r arcs] {
            if {[dict get $a to] ne $o} continue
            append t "      internal_power () \{\n        related_pin : \"[dict get $a from]\";\n"
            foreach q {rise_power fall_power} {
                if {[dict exists $a $q]} {
                    append t [lib_table "        " $q POWER_7x7ds1 [dict get $a slews] [dict get $a loads] [dict get $a $q]]
                }
            }
            append t "      \}\n"
        }
        append t "    \}\n"
    }
    set maxt [num [lindex [dict get [grid] slew] end]]
    foreach i [dict get $r inputs] {
        set cr [dict get $r pins $i rise]; set cf [dict get $r pins $i fall]
        append t "    pin ($i) \{\n"
        if {$i in [dict get $r clocks]} { append t "      clock : true;\n" }
        set mt [expr {[dict exists $r maxtran $i] ? [num [dict get $r maxtran $i]] : $maxt}]
        append t "      direction : \"input\";\n      max_transition : $mt;\n"
        append t "      capacitance : [num [expr {($cr + $cf) / 2.0}]];\n"
        append t "      rise_capacitance : [num $cr];\n      fall_capacitance : [num $cf];\n"
        foreach cs [dict get $r cons] {
            if {[dict get $cs pin] ne $i} continue
            append t "      timing () \{\n        related_pin : \"[dict get $cs related]\";\n"
            append t "        timing_type : [dict get $cs type];\n"
            foreach q {rise_constraint fall_constraint} {
                if {[dict exists $cs $q]} {
                    append t [lib_table "        " $q CONSTRAINT_4x4 [dict get $cs dslews] [dict get $cs cslews] [dict get $cs $q]]
                }
            }
            append t "      \}\n"
        }
        append t "    \}\n"
    }
    foreach {hdr attrs} [dict get $r group] {
        append t "    $hdr \{\n"
        foreach {k v} $attrs {
            # expressions are quoted, the clear_preset_var values are not (kit style)
            if {![string match clear_preset_var* $k]} { set v "\"$v\"" }
            append t "      $k : $v;\n"
        }
        append t "    \}\n"
    }
    append t "  \}\n"
    return $t
}
