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
