# cells/celab_tap_1/bench/celab_tap_1_bench.tcl -- tap bench (bin/celab bench celab_tap_1)
#
# The tap has no transistors. What this bench can show, on Magic extractions:
#  1. the tap alone: its extracted netlist has no element (devices or
#     resistors) between VDD and VSS, VDD and VSS stay two nets (a short would
#     merge them), and a DC sweep of VDD from 0 to T(vdd_fast) draws a measured
#     current (ngspice, extracted netlist with coupling C) -> tap_leak_pa.
#  2. tied wells: a row celab_tap_1 | celab_tapless | celab_tap_1 (the tapless
#     cell is celab_decap_1 with its tie Activ/Cont removed, made at run time by
#     checks/tap_reach.py --row 1) is extracted by Magic: the tapless cell's
#     NMOS body must land on VSS and its PMOS body (NWell) on VDD, tied by the
#     taps only. The same tapless cell extracted alone has both bodies on
#     nets of their own (floating): checked too, so the check can fail.
#  3. the row's DC current at T(vdd) (bodies tied by the taps) beside
#     celab_decap_1's own leakage (its own ties, same devices): the taps add
#     no measurable path when the two agree -> row_leak_pa, decap_leak_pa.
# What it cannot show: the NWell/p-substrate junction under the tap and the
# well and tie resistances are not extracted by Magic, and the kit's ngspice
# models have no diode for a plain NWell on the substrate, so the junction's
# reverse current (the one real leakage path of a tap) is not in any figure here.

#-----------------------------------------------------------------------
# extract_gds: Magic extraction of a GDS cell (ext2spice lvs, no C)
#   gds top dir   layout, top cell, output folder
# result: path of <dir>/<top>.spice
#-----------------------------------------------------------------------
proc ::celab::bench::extract_gds {gds top dir} {
    file mkdir $dir
    set s [file join $dir extract_$top.tcl]
    set f [open $s w]
    puts $f [string map [list @GDS@ $gds @TOP@ $top @DIR@ $dir] {
if {[catch {
    cd @DIR@
    gds read @GDS@
    load @TOP@
    extract all
    ext2spice lvs
    ext2spice -o @TOP@.spice
} err]} { puts "CELAB-ERROR: $err" }
quit -noprompt
}]
    close $f
    ::celab::main::magic_run $s [file join $dir extract_$top.log]
    return [file join $dir $top.spice]
}

#-----------------------------------------------------------------------
# subckt_body: lines of one .subckt of a SPICE file
# result: list of lines between .subckt <name> and .ends (continuations joined)
#-----------------------------------------------------------------------
proc ::celab::bench::subckt_body {file name} {
    set f [open $file]; set t [string map [list "\n+" " "] [read $f]]; close $f
    set in 0; set out {}
    foreach l [split $t \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\M" $l]} { set in 1; lappend out $l; continue }
        if {$in && [regexp -nocase {^\.ends} $l]} { break }
        if {$in} { lappend out $l }
    }
    if {!$in} { error "no .subckt $name in $file" }
    return $out
}

#-----------------------------------------------------------------------
# celab_tap_1: run the bench
#   dir   run folder (build/bench/celab_tap_1)
# result: list of result lines (BENCH ..., PASS|FAIL ...)
#-----------------------------------------------------------------------
proc ::celab::bench::celab_tap_1 {dir} {
    set root $::celab::main::root
    set cell celab_tap_1
    set cor  [::celab::sim::corner typ]
    set vdd  [dict get $cor vdd]
    set out  {}
    # 1. the tap alone
    set pex  [::celab::sim::ensure_pex $cell]
    set body [subckt_body $pex $cell]
    set elems [lsearch -all -inline -regexp $body {^[XxMmRrDdQq]}]
    set ports [::celab::sim::subckt_ports $pex $cell]
    set sep [expr {"VDD" in $ports && "VSS" in $ports}]
    lappend out [expr {[llength $elems] == 0 && $sep ? "PASS" : "FAIL"}][string cat \
        " tap alone: [llength $elems] device/resistor elements between its nets, ports {$ports}"]
    set d "* $cell alone: DC sweep of VDD\n.lib cornerMOSlv.lib [dict get $cor lib]\n"
    append d ".include [file normalize $pex]\n.temp [dict get $cor temp]\n.options nomod noacct\n"
    append d "V1 vd 0 DC 0\nX1 [lmap p $ports {expr {$p eq "VDD" ? "vd" : ($p eq "VSS" ? "0" : "n_$p")}}] $cell\n"
    append d ".control\ndc V1 0 $::celab::T(vdd_fast) 0.01\nlet imax = vecmax(abs(i(V1)))\nprint imax\n"
    append d "op\nlet ivdd = abs(i(V1))\nprint ivdd\n.endc\n.end\n"
    set r [::celab::sim::spice_run $dir tap $d]
    set tap_leak [expr {[dict get $r imax] * 1e12}]
    # 2. tied wells in a row, and the tapless cell alone
    set py [file join $root checks tap_reach.py]
    lassign [exec $::env(PYTHON_EXE) $py --row 1] rowgds rowtop
    set rowsp [extract_gds $rowgds $rowtop [file join $dir row]]
    set tlsp  [extract_gds [file join $root build tapreach tapless.gds] celab_tapless [file join $dir tapless]]
    # bodies: NMOS 4th terminal, PMOS 4th terminal, as nets of the tapless subckt
    set tl [subckt_body $rowsp celab_tapless]
    set tports [lrange [lindex $tl 0] 2 end]
    set nb [lindex [lsearch -inline -regexp $tl $::celab::T(nmos)] 4]
    set pb [lindex [lsearch -inline -regexp $tl $::celab::T(pmos)] 4]
    set inst [lsearch -inline -regexp [subckt_body $rowsp $rowtop] {celab_tapless\s*$}]
    set nets [lrange $inst 1 end-1]
    set map [dict create]
    foreach p $tports n $nets { dict set map $p $n }
    set vddnet [dict get $map VDD]; set vssnet [dict get $map VSS]
    set nbn [expr {[dict exists $map $nb] ? [dict get $map $nb] : "(internal $nb)"}]
    set pbn [expr {[dict exists $map $pb] ? [dict get $map $pb] : "(internal $pb)"}]
    lappend out [expr {$nbn eq $vssnet && $pbn eq $vddnet && $vddnet ne $vssnet ? "PASS" : "FAIL"}][string cat \
        " row tap|tapless|tap: tapless NMOS body -> $nbn (VSS net $vssnet), PMOS body -> $pbn (VDD net $vddnet)"]
    set al [subckt_body $tlsp celab_tapless]
    set aports [lrange [lindex $al 0] 2 end]
    set anb [lindex [lsearch -inline -regexp $al $::celab::T(nmos)] 4]
    set apb [lindex [lsearch -inline -regexp $al $::celab::T(pmos)] 4]
    lappend out [expr {$anb ni {VSS VDD} && $apb ni {VSS VDD} ? "PASS" : "FAIL"}][string cat \
        " control: tapless cell alone: NMOS body on $anb, PMOS body on $apb (not VSS/VDD: untied without the tap)"]
    # 3. DC current of the row at vdd, with the row's extracted connectivity
    set d "* row $rowtop: tapless decap tied by two taps\n.lib cornerMOSlv.lib [dict get $cor lib]\n"
    append d ".include [file normalize $rowsp]\n.temp [dict get $cor temp]\n.options nomod noacct\n"
    set nodes [lmap n $nets { expr {$n eq $vddnet ? "vd" : ($n eq $vssnet ? "0" : "f_[string map {/ _ # _} $n]")} }]
    append d "V1 vd 0 DC $vdd\nX1 [join $nodes] celab_tapless\n"
    append d ".control\nop\nlet irow = -i(V1)\nprint irow\n.endc\n.end\n"
    set r [::celab::sim::spice_run $dir row $d]
    set row_leak [expr {[dict get $r irow] * 1e12}]
    # the decap with its own ties, same bench
    set dpex [::celab::sim::ensure_pex celab_decap_1]
    set dp [::celab::sim::subckt_ports $dpex celab_decap_1]
    set d "* celab_decap_1 with its own ties\n.lib cornerMOSlv.lib [dict get $cor lib]\n"
    append d ".include [file normalize $dpex]\n.temp [dict get $cor temp]\n.options nomod noacct\n"
    append d "V1 vd 0 DC $vdd\nX1 [lmap p $dp {expr {$p eq "VDD" ? "vd" : "0"}}] celab_decap_1\n"
    append d ".control\nop\nlet idec = -i(V1)\nprint idec\n.endc\n.end\n"
    set r [::celab::sim::spice_run $dir decap $d]
    set dec_leak [expr {[dict get $r idec] * 1e12}]
    set diff [expr {abs($row_leak - $dec_leak)}]
    set tol [expr {$::celab::T(tap_leak_tol) * $dec_leak}]
    lappend out [expr {$diff <= $tol ? "PASS" : "FAIL"}][format \
        " row current %.3f pA vs celab_decap_1 (own ties) %.3f pA: |diff| %.3f pA (bound %.3f pA = T(tap_leak_tol) x decap)" \
        $row_leak $dec_leak $diff $tol]
    set ok [expr {[lsearch -regexp $out {^FAIL}] < 0}]
    set out [linsert $out 0 [format "BENCH %s vdd=%.2f tap_leak_pa=%.4g row_leak_pa=%.3f decap_leak_pa=%.3f tied=%s" \
        $cell $vdd $tap_leak $row_leak $dec_leak [expr {$ok ? "yes" : "no"}]]]
    lappend out "NOTE not shown: the NWell/p-substrate junction and well/tie resistances (not extracted; no kit ngspice model for a plain NWell diode)"
    return $out
}
