# cells/celab_decap_8/bench/celab_decap_8_bench.tcl -- decap bench (bin/celab bench celab_decap_8)
#
# On the Magic-extracted netlist (build/ext/celab_decap_8/celab_decap_8_pex.spice,
# with coupling C) and on the kit's sg13g2_decap_8 (libs.ref/sg13g2_stdcell/spice,
# in place), at the typical corner (T(mos_typ), T(vdd), T(temp)):
#   capacitance VDD-VSS: small-signal AC at T(decap_f) on top of the DC bias
#                        T(vdd): C = |Im I(VDD)| / (2 pi f)
#   leakage            : DC current drawn from VDD at T(vdd)
# Result line: BENCH celab_decap_8 c_ff=.. sites=.. c_ff_per_site=.. leak_pa=..
#              kit=sg13g2_decap_8 kit_c_ff=.. kit_sites=.. kit_c_ff_per_site=.. kit_leak_pa=..
# then "PASS|FAIL ..." lines for the bounds T(decap_min_ratio) (C per site vs kit)
# and T(decap_max_leak_ratio) (leakage per site vs kit).
# Sites are read from the GDS boundaries (checks/template_check.py --width).

#-----------------------------------------------------------------------
# celab_decap_8: run the bench (::celab::bench::decap in tcl/celab/bench.tcl)
#   dir   run folder (build/bench/celab_decap_8)
# result: list of result lines
#-----------------------------------------------------------------------
proc ::celab::bench::celab_decap_8 {dir} {
    return [::celab::bench::decap $dir celab_decap_8 sg13g2_decap_8]
}
