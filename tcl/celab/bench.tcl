# tcl/celab/bench.tcl -- DC/AC benches of the no-logic lab-0 cells
#
#   celab bench <cell>...   runs cells/<cell>/bench/<cell>_bench.tcl, which defines
#                           ::celab::bench::<cell> {dir}; prints its result lines
#                           and writes build/bench/<cell>/result.txt
#
# Decks are written and run in build/bench/<cell>/ by ::celab::sim::spice_run (a
# copy of the kit .spiceinit beside the deck, PDK=ihp-sg13g2, models through
# `.lib cornerMOSlv.lib <T(mos_typ)>`); netlists are Magic extractions
# (build/ext/<cell>/<cell>_pex.spice from bin/celab extract) and, for the kit's
# cells, libs.ref/sg13g2_stdcell/spice read in place.

namespace eval ::celab::bench {}
namespace eval ::celab::cmd {}

#-----------------------------------------------------------------------
# kit_sites: width in sites of a kit cell, read from the kit GDS boundary
#   cell   kit cell name
# result: number of sites (checks/template_check.py --width)
#-----------------------------------------------------------------------
proc ::celab::bench::kit_sites {cell} {
    set gds [file join [::celab::main::pdk] libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    return [::celab::main::sites_of $gds $cell]
}

#-----------------------------------------------------------------------
# lab_sites: width in sites of a built lab cell
#   cell   lab cell name (build/gds/<cell>.gds)
# result: number of sites
#-----------------------------------------------------------------------
proc ::celab::bench::lab_sites {cell} {
    return [::celab::main::sites_of [file join $::celab::main::root build gds $cell.gds] $cell]
}

#-----------------------------------------------------------------------
# value: one result from a bench's result lines
#   lines  result lines "BENCH <cell> name=value ..."
#   name   key
# result: the value, or an error when it is missing
#-----------------------------------------------------------------------
proc ::celab::bench::value {lines name} {
    foreach l $lines {
        if {[regexp "(?:^| )$name=(\\S+)" $l -> v]} { return $v }
    }
    error "no $name in bench results"
}

#-----------------------------------------------------------------------
# decap: the decap bench of one lab decap against one kit decap (the same
#        deck for both: C VDD-VSS by small-signal AC at T(decap_f) on the
#        T(vdd) bias, leakage by the DC current; bounds per site)
#   dir   run folder (build/bench/<cell>)
#   cell  lab decap cell (its extraction, build/ext/<cell>/<cell>_pex.spice)
#   kit   kit decap cell to compare with (libs.ref spice, in place)
# result: list of result lines (BENCH ..., then PASS|FAIL for each bound)
#-----------------------------------------------------------------------
proc ::celab::bench::decap {dir cell kit} {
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

#-----------------------------------------------------------------------
# cmd::bench: bin/celab bench <cell>...
# result: empty, or an error when a bench cannot run or reports FAIL;
#         prints the result lines and writes build/bench/<cell>/result.txt
#-----------------------------------------------------------------------
proc ::celab::cmd::bench {args} {
    set root $::celab::main::root
    if {![llength $args]} {
        set args [lmap c [::celab::main::cells] {
            expr {[file exists [file join $root cells $c bench ${c}_bench.tcl]] ? $c : [continue]}
        }]
    }
    set bad {}
    foreach cell $args {
        set f [file join $root cells $cell bench ${cell}_bench.tcl]
        if {![file exists $f]} { error "no bench $f" }
        source $f
        set dir [file join $root build bench $cell]
        file delete -force $dir
        file mkdir $dir
        set lines [::celab::bench::$cell $dir]
        set o [open [file join $dir result.txt] w]; puts $o [join $lines \n]; close $o
        puts [join $lines \n]
        if {[lsearch -regexp $lines {^FAIL}] >= 0} { lappend bad $cell }
    }
    if {[llength $bad]} { error "bench failed: [join $bad {, }]" }
    return
}
