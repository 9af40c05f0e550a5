# flow/diode.tcl -- ORFS PLATFORM_TCL (set by flow/orfs.mk when CELAB_DIODE
# is given): antenna repair with the diode cell CELAB_DIODE.
#
# ORFS calls `repair_antennas` with no diode cell (scripts/global_route.tcl,
# after global routing; scripts/detail_route.tcl, after detailed routing).
# OpenROAD then takes the first CORE ANTENNACELL master of the database: the
# kit's sg13g2_antennanp, whose LEF is read before the lab's; DONT_USE_CELLS
# does not change that (tried: still sg13g2_antennanp). So every OpenROAD
# stage (PLATFORM_TCL is sourced by load_design, once per stage) gets a
# repair_antennas that names the cell when its caller names none; a call that
# names a diode is passed on unchanged. OpenROAD checks the named cell
# (GRT-0069 when it does not exist, GRT-0073 with more than one signal pin).
# A PLATFORM_TCL the design had before is kept in CELAB_PLATFORM_TCL and
# sourced first.

if {[info exists ::env(CELAB_PLATFORM_TCL)] && $::env(CELAB_PLATFORM_TCL) ne ""} {
    source $::env(CELAB_PLATFORM_TCL)
}

# OpenROAD's repair_antennas is kept as ::celab::orfs::openroad_repair_antennas
namespace eval ::celab::orfs {}

#-----------------------------------------------------------------------
# positional: the arguments of a repair_antennas call that are not its
# options (the diode cell, when the caller names one)
#   args   the call's arguments
# result: list of positional arguments
#-----------------------------------------------------------------------
proc ::celab::orfs::positional {args} {
    set pos {}
    for {set i 0} {$i < [llength $args]} {incr i} {
        set a [lindex $args $i]
        if {$a in {-iterations -ratio_margin}} { incr i; continue }
        if {[string match -* $a]} continue
        lappend pos $a
    }
    return $pos
}

if {[info commands ::celab::orfs::openroad_repair_antennas] eq ""} {
    rename ::repair_antennas ::celab::orfs::openroad_repair_antennas
    #-------------------------------------------------------------------
    # repair_antennas: OpenROAD's, with CELAB_DIODE as the diode cell when
    # the call names none
    # result: OpenROAD's (whether violations were found)
    #-------------------------------------------------------------------
    proc ::repair_antennas {args} {
        if {![llength [::celab::orfs::positional {*}$args]]} {
            set args [linsert $args 0 $::env(CELAB_DIODE)]
        }
        puts "celab13: repair_antennas $args"
        return [uplevel 1 [list ::celab::orfs::openroad_repair_antennas {*}$args]]
    }
}
