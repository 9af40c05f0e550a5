# cells/celab_decap_1/bench/celab_decap_1_bench.tcl -- decap bench (bin/celab bench celab_decap_1)
#
# On the Magic-extracted netlist (build/ext/celab_decap_1/celab_decap_1_pex.spice,
# with coupling C) and on the kit's sg13g2_decap_4 (libs.ref/sg13g2_stdcell/spice,
# in place), at the typical corner (T(mos_typ), T(vdd), T(temp)):
#   capacitance VDD-VSS: small-signal AC at T(decap_f) on top of the DC bias
#                        T(vdd): C = |Im I(VDD)| / (2 pi f)
#   leakage            : DC current drawn from VDD at T(vdd)
# Result line: BENCH celab_decap_1 c_ff=.. sites=.. c_ff_per_site=.. leak_pa=..
#              kit=sg13g2_decap_4 kit_c_ff=.. kit_sites=.. kit_c_ff_per_site=.. kit_leak_pa=..
# then "PASS|FAIL ..." lines for the bounds T(decap_min_ratio) (C per site vs kit)
# and T(decap_max_leak_ratio) (leakage per site vs kit).
# Sites are read from the GDS boundaries (checks/template_check.py --width).

#-----------------------------------------------------------------------
# celab_decap_1: run the bench
#   dir   run folder (build/bench/celab_decap_1)
# result: list of result lines
#-----------------------------------------------------------------------
proc ::celab::bench::celab_decap_1 {dir} {
    set cell celab_decap_1
    set kit  sg13g2_decap_4
    set pex  [::celab::sim::ensure_pex $cell]
    set kits [::celab::sim::kit_spice]
    set cor  [::celab::sim::corner typ]
    set f    $::celab::T(decap_f)
    set vdd  [dict get $cor vdd]
    set lp   [::celab::sim::subckt_ports $pex $cell]
    set kp   [::celab::sim::subckt_ports $kits $kit]
    # ports by name, in each subckt's own order
    set lab  [lmap p $lp { expr {$p eq "VDD" ? "vd1" : ($p eq "VSS" ? "0" : [error "$cell port $p"])} }]
    set kin  [lmap p $kp { expr {$p eq "VDD" ? "vd2" : ($p eq "VSS" ? "0" : [error "$kit port $p"])} }]
    set d "* $cell and $kit: C(VDD-VSS) and leakage at $vdd V\n"
    append d ".lib cornerMOSlv.lib [dict get $cor lib]\n"
    append d ".include [file normalize $pex]\n.include [file normalize $kits]\n"
    append d ".temp [dict get $cor temp]\n.options nomod noacct\n"
    append d "V1 vd1 0 DC $vdd AC 1\nX1 [join $lab] $cell\n"
    append d "V2 vd2 0 DC $vdd AC 1\nX2 [join $kin] $kit\n"
    append d ".control\nop\nlet leak1 = -i(V1)\nlet leak2 = -i(V2)\nprint leak1 leak2\n"
    append d "ac lin 1 $f $f\nlet c1 = abs(imag(i(V1)))/(2*pi*$f)\nlet c2 = abs(imag(i(V2)))/(2*pi*$f)\n"
    append d "print c1 c2\n.endc\n.end\n"
    set r [::celab::sim::spice_run $dir decap $d]
    set s  [lab_sites $cell]
    set ks [kit_sites $kit]
    set c1 [expr {[dict get $r c1] * 1e15}]
    set c2 [expr {[dict get $r c2] * 1e15}]
    set l1 [expr {[dict get $r leak1] * 1e12}]
    set l2 [expr {[dict get $r leak2] * 1e12}]
    set line [format "BENCH %s vdd=%.2f f_hz=%g c_ff=%.3f sites=%d c_ff_per_site=%.3f leak_pa=%.2f kit=%s kit_c_ff=%.3f kit_sites=%d kit_c_ff_per_site=%.3f kit_leak_pa=%.2f" \
                  $cell $vdd $f $c1 $s [expr {$c1 / $s}] $l1 $kit $c2 $ks [expr {$c2 / $ks}] $l2]
    set ratio [expr {($c1 / $s) / ($c2 / $ks)}]
    set min $::celab::T(decap_min_ratio)
    set v [expr {$ratio >= $min ? "PASS" : "FAIL"}]
    set lratio [expr {($l1 / $s) / ($l2 / $ks)}]
    set lmax $::celab::T(decap_max_leak_ratio)
    set lv [expr {$lratio <= $lmax ? "PASS" : "FAIL"}]
    return [list $line \
        [format "%s decap C per site = %.2f x kit %s (bound >= %s, T(decap_min_ratio))" $v $ratio $kit $min] \
        [format "%s decap leakage per site = %.2f x kit %s (bound <= %s, T(decap_max_leak_ratio))" $lv $lratio $kit $lmax]]
}
