# tests/unmet.tcl -- sourced by tests/all.tcl and test files that read the
# one list of figures not yet met.
#-----------------------------------------------------------------------
# unmet_names: is a test named in the "where tested" column of UNMET.md?
#   name   test name
# result: 1 / 0
#-----------------------------------------------------------------------
set ::UNMET_MD [file join [file dirname [file dirname [file normalize [info script]]]] UNMET.md]
proc unmet_names {name} {
    set p $::UNMET_MD
    if {![file exists $p]} { return 0 }
    set f [open $p]; set x [read $f]; close $f
    foreach l [split $x \n] {
        if {[regexp {^\|.*\|([^|]*)\|\s*$} $l -> where] && $name in [regexp -all -inline {[A-Za-z0-9_.:-]+} $where]} { return 1 }
    }
    return 0
}
