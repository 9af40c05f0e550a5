# tests/bits.test -- tcl/celab/bits.tcl: bit behaviour of the security cells on
# their extracted netlists (skew test of the NAND pairs, unskewed control,
# metastable latch sweep, glitch canary vs kit path). ngspice runs: a few minutes in all.
source [file join [file dirname [file normalize [info script]]] common.tcl]

#--- netlist handling (no simulation) ------------------------------------
test bits-fb-srpuf "the feedback NMOS of each half is found by its nets in the extracted netlist" -body {
    set pex [::celab::sim::ensure_pex celab_srpuf_1]
    set dv [::celab::bits::devices $pex celab_srpuf_1]
    set fb [::celab::bits::feedback_nmos [dict get $dv devs] {Q Q_N} VSS]
    lmap o {Q Q_N} {
        set d [dict get $fb $o]
        list $o [dict get $d g] [expr {"VSS" in [list [dict get $d d] [dict get $d s]]}] [dict get $d model]
    }
} -result {{Q Q_N 1 sg13_lv_nmos} {Q_N Q 1 sg13_lv_nmos}}

test bits-derive "a derived deck differs from the extraction by exactly one transistor line" -body {
    set pex [::celab::sim::ensure_pex celab_arbiter_1]
    set dv [::celab::bits::devices $pex celab_arbiter_1]
    set fb [::celab::bits::feedback_nmos [dict get $dv devs] {Q Q_N} VSS]
    set d [dict get $fb Q]
    regsub {^\S+} [dict get $d line] "[dict get $d name]_finger" extra
    set out [file join $::ROOT build bits test derived.spice]
    ::celab::bits::derive [dict get $dv text] celab_arbiter_1 arb_t [list $extra] {} $out
    set n0 [llength [dict get $dv devs]]
    set n1 [llength [dict get [::celab::bits::devices $out arb_t] devs]]
    list [expr {$n1 - $n0}] [llength [::celab::bits::devices $out arb_t]]
} -result {1 4}

test bits-side "left/right of a pin from the Magic label" -body {
    list [::celab::bits::side celab_srpuf_1 Q] [::celab::bits::side celab_srpuf_1 Q_N] \
         [::celab::bits::side celab_arbiter_1 Q_N] [::celab::bits::side celab_arbiter_1 Q]
} -result {left right left right}

#--- skew test (graded): both corners, both sides --------------------------
# Each widened half must give its own output 0 (so the two widened decks give
# opposite bits). The measurement decides: the unskewed extracted deck of the
# same run is not forced -- it stays metastable for several times longer than
# the skewed decks (or does not resolve at all in the window).
array set ::SKEW {}
foreach cell {celab_srpuf_1 celab_arbiter_1} {
    foreach cn {typ slow} {
        test bits-skew-$cell-$cn "$cell $cn: widened feedback NMOS decides the bit" -body {
            set ::SKEW($cell,$cn) [dict get [::celab::bits::skew $cell $cn] rows]
            lmap row [lrange $::SKEW($cell,$cn) 1 end] { lassign $row name - - q qn exp; list $name $q $qn $exp }
        } -result {{Q 0 1 0} {Q_N 1 0 1}}
        test bits-sym-$cell-$cn "$cell $cn: the unskewed deck is not forced (unresolved or > 3x slower)" -body {
            if {![info exists ::SKEW($cell,$cn)]} { set ::SKEW($cell,$cn) [dict get [::celab::bits::skew $cell $cn] rows] }
            lassign $::SKEW($cell,$cn) sym a b
            set ts [lindex $sym 6]; set tf [expr {max([lindex $a 6], [lindex $b 6])}]
            expr {[lindex $sym 3] eq "?" || $ts eq "" || $ts > 3 * $tf}
        } -result 1
    }
}

#--- metastable latch ------------------------------------------------------
test bits-mtrng-typ "mtrng: every offset resolves; large offsets of either sign give opposite bits" -body {
    set rows [dict get [::celab::bits::mtrng celab_mtrng_1 typ] rows]
    set bits [lmap r $rows { lindex $r 2 }]
    list [expr {"?" ni $bits}] [lindex $bits 0] [lindex $bits end]
} -result {1 1 0}

#--- glitch grid parse (no simulation) -------------------------------------
# gl_log: a glitch grid log written by hand: per tail, depth 0 (both read 1)
# then one line a depth; canary loses the 1 from depth index ic, reference
# from ir; rows stop after index n (all depths when n is "")
proc gl_log {path ic ir n} {
    set vdd [dict get [::celab::sim::corner typ] vdd]
    set nd [expr {int(round([::celab::sim::T glitch_dmax] / [::celab::sim::T glitch_dstep]))}]
    set f [open $path w]
    foreach tl [::celab::sim::T glitch_tails] {
        for {set k 0} {$k <= ($n eq "" ? $nd : $n)} {incr k} {
            set qc [expr {$k && $k >= $ic ? 0.0 : $vdd}]; set qr [expr {$k && $k >= $ir ? 0.0 : $vdd}]
            puts $f "GL pt $tl [expr {$k * [::celab::sim::T glitch_dstep]}] 0.0 0.0 $qc $qr"
        }
    }
    close $f
    return $path
}
proc gl_grid {stop} {
    set nd [expr {int(round([::celab::sim::T glitch_dmax] / [::celab::sim::T glitch_dstep]))}]
    set depths {}
    for {set k 1} {$k <= $nd} {incr k} { lappend depths [format %.3f [expr {$k * [::celab::sim::T glitch_dstep]}]] }
    set w [dict create]
    foreach tl [::celab::sim::T glitch_tails] { dict set w $tl 1.0 }
    dict create depths $depths widths $w stop $stop
}
test bits-glitch-stop "a grid stopped where both paths have lost the 1 gives the whole grid's thresholds; a row cut short before that is an error" -body {
    set d [file join $::ROOT build bits test]; file mkdir $d
    set full [::celab::bits::glitch_grid_parse typ [gl_log $d/full.log 5 10 ""] [gl_grid 0]]
    set stopped [::celab::bits::glitch_grid_parse typ [gl_log $d/stop.log 5 10 10] [gl_grid 1]]
    set thr {}
    foreach r [list $full $stopped] {
        set tl [lindex [::celab::sim::T glitch_tails] 0]
        lappend thr [list [lindex [dict get $r $tl canary] 1] [lindex [dict get $r $tl ref] 1]]
    }
    set short [catch {::celab::bits::glitch_grid_parse typ [gl_log $d/short.log 5 10 9] [gl_grid 1]} e1]
    set late [catch {::celab::bits::glitch_grid_parse typ [gl_log $d/late.log 5 10 11] [gl_grid 1]} e2]
    set nostop [catch {::celab::bits::glitch_grid_parse typ [gl_log $d/nostop.log 5 10 10] [gl_grid 0]} e3]
    list $thr $short $late $nostop
} -result {{{0.100 0.200} {0.100 0.200}} 1 1 1}

#--- glitch canary (graded) ------------------------------------------------
# Each path's D leads CLK by glitch_setup_factor x its own no-dip setup time
# (measured at that corner); both Q must hold the 0 captured first (checked in
# every run). Over the depth x width grid (every glitch_tails width, every
# depth from glitch_dstep up, no search, each width stopped at the first depth
# where both paths have lost the 1: the thresholds are those of the whole
# grid to glitch_dmax), the canary's threshold -- the shallowest depth at
# which its Q does not read 1 -- must be shallower than the kit reference
# path's (buf_1 x2 -> dfrbp_1), at every width and both corners: at the
# canary's threshold the reference still captured.
test bits-glitch-canary "celab_glitch_1 (extracted): canary mis-captures at a shallower dip than the kit path, typ and slow" -body {
    set pex [::celab::sim::ensure_pex celab_glitch_1]
    set ::GLITCH [::celab::bits::report_glitch celab_glitch_1 $pex extracted {typ slow} 1]
    set rows {}
    dict for {cn g} [dict get $::GLITCH data] {
        dict for {tl t} [dict get $g thr] {
            set ch [lindex [dict get $t canary] 1]; set rh [lindex [dict get $t ref] 1]
            lappend rows [list $cn $tl [expr {$ch ne "" && ($rh eq "" || $ch < $rh)}]]
        }
    }
    list [dict get $::GLITCH pass] [expr {[llength $rows] == 2 * [llength [::celab::sim::T glitch_tails]]}] [lsort -unique [lmap r $rows { lindex $r 2 }]]
} -result {1 1 1}

# Negative control: the same bench with the kit dfrbp_1 in the canary seat
# (tests/cases/celab_glitch_1/glitch_kitff.spice) -- both paths are the kit
# path, so the "canary" cannot be first: the check must say no, and the grid
# must have found a threshold for both seats (the same one: same flop, same lead).
test bits-glitch-control "the glitch check fails when the canary seat holds the kit flop (typ)" -body {
    set net [file join $::ROOT tests cases celab_glitch_1 glitch_kitff.spice]
    set r [::celab::bits::report_glitch glitch_kitff $net control typ 1]
    set same 1
    dict for {tl t} [dict get $r data typ thr] {
        set ch [lindex [dict get $t canary] 1]; set rh [lindex [dict get $t ref] 1]
        if {$ch eq "" || $ch ne $rh} { set same 0 }
    }
    list [dict get $r pass] $same
} -result {0 1}

cleanupTests
