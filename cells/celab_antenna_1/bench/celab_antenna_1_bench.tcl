# cells/celab_antenna_1/bench/celab_antenna_1_bench.tcl -- antenna diode bench
# (bin/celab bench celab_antenna_1)
#
# On the Magic-extracted netlist (build/ext/celab_antenna_1/celab_antenna_1_pex.spice)
# and on the kit's sg13g2_antennanp (libs.ref/sg13g2_stdcell/spice, in place; its
# N diode DD1 from A to VSS and a P diode from A to VDD), typical corner, the
# kit's diode models (libs.tech/ngspice/models/diodes.lib, in place):
#   forward : current out of A with A at -T(antenna_fwd_v) (the discharge path)
#   reverse : current into A with A at T(vdd) (what the diode leaks on a net)
#   C       : small-signal capacitance of A at T(vdd)/2, 1 MHz (T(decap_f))
# Result line: BENCH celab_antenna_1 diode_um2=.. fwd_ua=.. rev_pa=.. c_ff=.. kit=..
# then PASS|FAIL for: forward current >= T(antenna_min_fwd_ratio) x the kit N
# diode's scaled by area (layout area from checks/antenna_diff.py over the kit
# CDL's DD1 a=), and reverse current <= the kit cell's.

#-----------------------------------------------------------------------
# celab_antenna_1: run the bench
#   dir   run folder (build/bench/celab_antenna_1)
# result: list of result lines
#-----------------------------------------------------------------------
proc ::celab::bench::celab_antenna_1 {dir} {
    set cell celab_antenna_1
    set kit  sg13g2_antennanp
    set root $::celab::main::root
    set pex  [::celab::sim::ensure_pex $cell]
    set kits [::celab::sim::kit_spice]
    set cor  [::celab::sim::corner typ]
    set vdd  [dict get $cor vdd]
    set vf   $::celab::T(antenna_fwd_v)
    set f    $::celab::T(decap_f)
    set dio  [file join [::celab::main::pdk] libs.tech ngspice models diodes.lib]
    set map  {{p} { expr {$p eq "A" ? "a@" : ($p eq "VDD" ? "vd@" : ($p eq "VSS" ? "0" : [error "port $p"]))} }}
    set lab  [lmap p [::celab::sim::subckt_ports $pex $cell] { string map {@ 1} [apply $map $p] }]
    set kin  [lmap p [::celab::sim::subckt_ports $kits $kit] { string map {@ 2} [apply $map $p] }]
    set d "* $cell and $kit: antenna diode on A\n.lib cornerMOSlv.lib [dict get $cor lib]\n"
    append d ".include [file normalize $dio]\n.include [file normalize $pex]\n.include [file normalize $kits]\n"
    append d ".temp [dict get $cor temp]\n.options nomod noacct\n"
    append d "VD1 vd1 0 DC $vdd\nVD2 vd2 0 DC $vdd\nVA1 a1 0 DC 0 AC 1\nVA2 a2 0 DC 0 AC 1\n"
    append d "X1 [join $lab] $cell\nX2 [join $kin] $kit\n.control\n"
    append d "alter VA1 dc = -$vf\nalter VA2 dc = -$vf\nop\nlet fwd1 = i(VA1)\nlet fwd2 = i(VA2)\nprint fwd1 fwd2\n"
    append d "alter VA1 dc = $vdd\nalter VA2 dc = $vdd\nop\nlet rev1 = -i(VA1)\nlet rev2 = -i(VA2)\nprint rev1 rev2\n"
    append d "alter VA1 dc = [expr {$vdd / 2.0}]\nalter VA2 dc = [expr {$vdd / 2.0}]\n"
    append d "ac lin 1 $f $f\nlet c1 = abs(imag(i(VA1)))/(2*pi*$f)\nlet c2 = abs(imag(i(VA2)))/(2*pi*$f)\nprint c1 c2\n.endc\n.end\n"
    set r [::celab::sim::spice_run $dir antenna $d]
    # diode areas: the layout's (as the LEF writes it) and the kit's N diode (its CDL)
    set ad [exec $::env(PYTHON_EXE) [file join $root checks antenna_diff.py] [file join $root build gds $cell.gds] $cell]
    if {![regexp {ANTDIFF A ([0-9.]+)} $ad -> a1]} { error "no diode area for A: $ad" }
    set kc [file join [::celab::main::pdk] libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
    set fh [open $kc]; set kt [read $fh]; close $fh
    if {![regexp -line {^\.SUBCKT sg13g2_antennanp .*?\n(?:.*\n)*?D\S+ VSS A dantenna .*\ma=([0-9.]+)f} $kt -> ka]} { error "no dantenna a= in $kit of $kc" }
    set a2 [expr {$ka / 1000.0}]
    set f1 [expr {[dict get $r fwd1] * 1e6}];  set f2 [expr {[dict get $r fwd2] * 1e6}]
    set r1 [expr {[dict get $r rev1] * 1e12}]; set r2 [expr {[dict get $r rev2] * 1e12}]
    set c1 [expr {[dict get $r c1] * 1e15}];   set c2 [expr {[dict get $r c2] * 1e15}]
    set line [format "BENCH %s diode_um2=%.4f fwd_ua=%.4g rev_pa=%.4g c_ff=%.3f kit=%s kit_ndiode_um2=%.4f kit_fwd_ua=%.4g kit_rev_pa=%.4g kit_c_ff=%.3f" \
                  $cell $a1 $f1 $r1 $c1 $kit $a2 $f2 $r2 $c2]
    set want [expr {$::celab::T(antenna_min_fwd_ratio) * $f2 * $a1 / $a2}]
    set v1 [expr {$f1 >= $want ? "PASS" : "FAIL"}]
    set v2 [expr {$r1 <= $r2 ? "PASS" : "FAIL"}]
    return [list $line \
        [format "%s antenna forward current at -%s V = %.4g uA (bound >= %.4g uA: T(antenna_min_fwd_ratio) x kit N diode x area %.4f/%.4f)" $v1 $vf $f1 $want $a1 $a2] \
        [format "%s antenna reverse current at %.2f V = %.4g pA (bound <= kit %s %.4g pA)" $v2 $vdd $r1 $kit $r2]]
}
