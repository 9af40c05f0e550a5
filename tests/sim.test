# tests/sim.test -- tcl/celab/sim.tcl: post-extraction functional check,
# negative controls (faulty netlists made from the real ones), delay/leakage
# bench, kit comparison and ring oscillator.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set W [file join $::ROOT build simtest]
file mkdir $W
set KITV [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog sg13g2_stdcell.v]
set KITS [::celab::sim::kit_spice]

proc wfile {name text} {
    set p [file join $::W $name]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}

# lab cells with logic: a Verilog model with at least one output (tap/decap have none)
proc logic_cells {} {
    set out {}
    foreach c [cells] {
        set v [file join $::ROOT cells $c $c.v]
        if {![file exists $v]} continue
        if {[catch {::celab::sim::vmodel $v $c} m]} continue
        lappend out $c
    }
    return $out
}

#--- step sequences ------------------------------------------------------
foreach n {1 2 3 4} {
    test sim-euler-$n "Euler sequence: every vector, every single-input transition once ($n inputs)" -body {
        set s [::celab::sim::euler_steps $n]
        set edges {}; set bad 0
        foreach a [lrange $s 0 end-1] b [lrange $s 1 end] {
            set d 0; foreach x $a y $b { incr d [expr {$x != $y}] }
            if {$d != 1} { incr bad }
            lappend edges "$a>$b"
        }
        list [llength $s] [llength [lsort -unique $edges]] [llength [lsort -unique $s]] $bad
    } -result [list [expr {1 + $n * (1 << $n)}] [expr {$n * (1 << $n)}] [expr {1 << $n}] 0]
}

test sim-pwl-1 "PWL holds each step and ramps at the step start" -body {
    ::celab::sim::pwl {0 1 1 0} 1.2 3.0 0.1
} -result {PWL(0 0.0 3n 0.0 3.1n 1.2 9n 1.2 9.1n 0.0)}

#--- Verilog model reading -----------------------------------------------
test sim-vmodel-ansi "ANSI header with comments" -body {
    set v [wfile ansi.v "// a //* tricky comment\nmodule m1(output Y, /* c */ input A, input wire B);\n assign Y = ~(A&B);\nendmodule\n"]
    ::celab::sim::vmodel $v m1
} -result {inputs {A B} outputs Y supplies {} seq 0}

test sim-vmodel-kit "kit-style models: combinational UDP and latch UDP" -body {
    list [::celab::sim::vmodel $KITV sg13g2_mux2_1] [::celab::sim::vmodel $KITV sg13g2_dlhq_1]
} -result {{inputs {A0 A1 S} outputs X supplies {} seq 0} {inputs {D GATE} outputs Q supplies {} seq 1}}

test sim-vmodel-none "a model without outputs (tap, decap) is refused" -body {
    set v [wfile none.v "module m2();\nendmodule\n"]
    list [catch {::celab::sim::vmodel $v m2} e] $e
} -match glob -result {1 *no output*}

#--- sequence files ------------------------------------------------------
test sim-seq-read "sequence file: reordered inputs, samples" -body {
    set s [wfile ok.seq "# c\ninputs GATE D\n0 1\n1 1 sample # c\n"]
    ::celab::sim::read_seq $s {D GATE}
} -result {steps {{1 0} {1 1}} sample {0 1}}

foreach {k text msg} {
    missing "inputs D\n1 sample\n"          "*input GATE missing*"
    value   "inputs D GATE\n1 2 sample\n"   "*not 0 or 1*"
    count   "inputs D GATE\n1 sample\n"     "*1 values for 2 inputs*"
    nosample "inputs D GATE\n1 1\n"         "*no sampled step*"
} {
    test sim-seq-bad-$k "sequence file errors: $k" -body {
        list [catch {::celab::sim::read_seq [wfile bad_$k.seq $text] {D GATE}} e] $e
    } -match glob -result [list 1 $msg]
}

#--- the check on kit netlists (development cases) ------------------------
set NANDV [wfile sg13g2_nand2_1.v "module sg13g2_nand2_1(output Y, input A, input B);\n  assign Y = ~(A & B);\nendmodule\n"]
set ANDV  [wfile and_as_nand.v "module sg13g2_nand2_1(output Y, input A, input B);\n  assign Y = A & B;\nendmodule\n"]

test sim-kit-nand2 "kit nand2_1 netlist passes against a NAND model, both corners" -body {
    set r [::celab::sim::check sg13g2_nand2_1 $KITS [file join $W nand2] -v $NANDV]
    list [dict get $r pass] [dict keys [dict get $r corners]] [dict get $r corners typ steps]
} -result {1 {typ slow} 9}

test sim-kit-nand2-wrongmodel "kit nand2_1 against an AND model fails, naming vector and corner" -body {
    set r [::celab::sim::check sg13g2_nand2_1 $KITS [file join $W nand2_and] -v $ANDV]
    list [dict get $r pass] [dict get $r reason]
} -match glob -result {0 {typ (1.20 V 25 C): * step 0 (A=0 B=0): Y expected 0, got 1.200 V*slow (1.08 V 125 C)*}}

test sim-kit-mux2 "kit mux2_1 with the kit's own model (kit UDP) passes" -body {
    dict get [::celab::sim::check sg13g2_mux2_1 $KITS [file join $W mux2] -v $KITV] pass
} -result 1

foreach sw {{A0 S} {A0 A1}} {
    test sim-kit-mux2-swap-[join $sw -] "kit mux2_1 with inputs [join $sw { and }] swapped inside must fail" -body {
        set m [::celab::sim::mutate $KITS sg13g2_mux2_1 [list swap {*}$sw] [file join $W mux2_swap_[join $sw _].spice]]
        set r [::celab::sim::check sg13g2_mux2_1 $m [file join $W mux2_swap] -v $KITV -corners typ]
        list [dict get $r pass] [string match "*mismatches, first step*" [dict get $r reason]]
    } -result {0 1}
}

set LATCHSEQ [wfile sg13g2_dlhq_1.seq "inputs D GATE\n1 0\n1 1 sample\n1 0 sample\n0 0 sample\n0 1 sample\n0 0 sample\n1 0 sample\n1 1 sample\n"]
test sim-kit-dlhq-seq "kit dlhq_1 (latch) passes a sequence file" -body {
    set r [::celab::sim::check sg13g2_dlhq_1 $KITS [file join $W dlhq] -v $KITV -seq $LATCHSEQ]
    list [dict get $r pass] [dict get $r reason]
} -result {1 {sequence sg13g2_dlhq_1.seq match at typ and slow corners}}

test sim-kit-dlhq-stuck "kit dlhq_1 with Q stuck at 1 fails the sequence" -body {
    set m [::celab::sim::mutate $KITS sg13g2_dlhq_1 {stuck1 Q} [file join $W dlhq_stuck1.spice]]
    dict get [::celab::sim::check sg13g2_dlhq_1 $m [file join $W dlhq_stuck] -v $KITV -seq $LATCHSEQ -corners typ] pass
} -result 0

test sim-kit-dlhq-x "a sample where the model is still x is refused" -body {
    set s [wfile x.seq "inputs D GATE\n1 0 sample\n1 1 sample\n"]
    set r [::celab::sim::check sg13g2_dlhq_1 $KITS [file join $W dlhq_x] -v $KITV -seq $s]
    list [dict get $r pass] [dict get $r reason]
} -match glob -result {0 {Verilog model gives 'x'*step 0*}}

test sim-kit-dlhq-noseq "a stateful model without a sequence file is refused" -body {
    set r [::celab::sim::check sg13g2_dlhq_1 $KITS [file join $W dlhq_n] -v $KITV -seq [file join $W none.seq]]
    list [dict get $r pass] [dict get $r reason]
} -match glob -result {0 {model holds state*}}

#--- every lab cell with logic -----------------------------------------------
foreach cell [logic_cells] {
    test sim-cell-$cell "bin/celab sim $cell passes (extracted, typ and slow)" -body {
        set out [celab sim $cell]
        list [regexp "SIM $cell pass" $out] [::celab::main::read_result $cell sim]
    } -match glob -result [list 1 "SIM $cell pass *"]

    set model [::celab::sim::vmodel [file join $::ROOT cells $cell $cell.v] $cell]
    set pex [file join $::ROOT build ext $cell ${cell}_pex.spice]
    # values the bench samples on each output (a stuck-at fault is only
    # visible if the opposite value is sampled somewhere)
    set seqf [file join $::ROOT cells $cell bench $cell.seq]
    if {[file exists $seqf]} {
        set sq [::celab::sim::read_seq $seqf [dict get $model inputs]]
        set steps [dict get $sq steps]; set smp [dict get $sq sample]
    } else {
        set steps [::celab::sim::euler_steps [llength [dict get $model inputs]]]
        set smp [lrepeat [llength $steps] 1]
    }
    set ex [::celab::sim::icarus [file join $::ROOT cells $cell $cell.v] $cell $model $steps [file join $W $cell icarus]]
    set seen {}
    foreach e $ex s $smp {
        if {$s eq "0"} continue
        # a resolved/held step reads every output, at no value the model fixes
        foreach o [dict get $model outputs] v $e { dict lappend seen $o [expr {$s eq "1" ? $v : "either"}] }
    }
    test sim-cell-$cell-sampled "$cell: the bench samples every output at least once" -body {
        lsort [lmap o [dict get $model outputs] {expr {[dict exists $seen $o] ? $o : "never:$o"}}]
    } -result [lsort [dict get $model outputs]]
    foreach o [dict get $model outputs] {
        foreach k {stuck0 stuck1} {
            set opp [expr {$k eq "stuck0" ? 1 : 0}]
            if {![dict exists $seen $o] || $opp ni [dict get $seen $o]} {
                puts "note: $cell bench never samples $o=$opp, so $o $k is not testable by it"
                continue
            }
            test sim-cell-$cell-$k-$o "$cell with $o $k (made from build/ext) must fail" -body {
                set m [::celab::sim::mutate $pex $cell [list $k $o] [file join $W $cell $k.spice]]
                set r [::celab::sim::check $cell $m [file join $W $cell $k] -corners typ]
                list [dict get $r pass] [string match "*expected*got*" [dict get $r reason]]
            } -result {0 1}
        }
    }
    set i0 [lindex [dict get $model inputs] 0]
    set o0 [lindex [dict get $model outputs] 0]
    test sim-cell-$cell-swap "$cell with $i0 and $o0 swapped inside must fail" -body {
        set m [::celab::sim::mutate $pex $cell [list swap $i0 $o0] [file join $W $cell swap.spice]]
        dict get [::celab::sim::check $cell $m [file join $W $cell swap] -corners typ] pass
    } -result 0
}

#--- delay and leakage bench ----------------------------------------------
test sim-measure-kit "kit nand2_1 delay/leakage: sane values, slow slower than typ" -body {
    set spec [::celab::sim::comb_arcs $NANDV sg13g2_nand2_1 [file join $W arcs]]
    set ports [::celab::sim::subckt_ports $KITS sg13g2_nand2_1]
    set t [::celab::sim::measure $KITS sg13g2_nand2_1 $ports $spec typ [file join $W meas_typ]]
    set s [::celab::sim::measure $KITS sg13g2_nand2_1 $ports $spec slow [file join $W meas_slow]]
    list [llength [dict get $spec arcs]] [llength [dict get $t arcs]] \
        [expr {[dict get $t rise] > 0.2 && [dict get $t rise] < 0.6}] \
        [expr {[dict get $t fall] > 0.2 && [dict get $t fall] < 0.7}] \
        [expr {[dict get $s rise] > [dict get $t rise] && [dict get $s fall] > [dict get $t fall]}] \
        [expr {[dict get $t leak_pw] > 10 && [dict get $t leak_pw] < 500 && [dict get $s leak_pw] > [dict get $t leak_pw]}]
} -result {2 4 1 1 1 1}

foreach cell [logic_cells] {
    if {![file exists [file join $::ROOT cells $cell bench $cell.kit]]} continue
    test sim-compare-$cell "bin/celab compare $cell writes the report with both corners" -body {
        file delete [file join $::ROOT reports ${cell}_compare.md]
        celab compare $cell
        set f [open [file join $::ROOT reports ${cell}_compare.md]]; set x [read $f]; close $f
        regexp -all -line {^\| \S+ \| \d+ \| [\d.]+ \| mos_(tt|ss) .* \| [\d.]+ \| [\d.]+ \| [\d.]+ \|$} $x]
    } -result 4
}

#--- ring oscillator ----------------------------------------------------------
testConstraint rostage [expr {"celab_rostage_1" in [cells]}]
test sim-ring "bin/celab ring: both rings oscillate with EN=1 and stop with EN=0" -constraints rostage -body {
    set st [catch {celab ring} out]
    set f [open [file join $::ROOT reports ring.md]]; set x [read $f]; close $f
    list $st [regexp -all -line {\| yes \| yes \| [\d.]+ \|$} $x]
} -result {0 4}

cleanupTests
