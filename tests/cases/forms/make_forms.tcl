# tests/cases/forms/make_forms.tcl -- one generator answer in the other two
# hand-in forms: a hierarchical .mag whose subcells are the kit's device
# generator cells (each saved beside it as Magic's writeall saves it) and a
# hierarchical .gds holding the same subcells.
#
# Usage: tclsh tests/cases/forms/make_forms.tcl <cell> <generator.tcl> <outdir>
# Writes <outdir>/<cell>.mag, <outdir>/sg13_lv_*.mag and <outdir>/<cell>.gds.
# The generator is run as bin/celab build runs one, except that the device
# subcells are not flattened (celab::util::flat_devices is replaced by a no-op).

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lassign $argv cell gen out
if {$out eq ""} { puts stderr "usage: make_forms.tcl <cell> <generator.tcl> <outdir>"; exit 2 }
set out [file normalize $out]
set gen [file normalize $gen]
file mkdir $out
set s [file join $out make_forms_$cell.tcl]
set f [open $s w]
puts $f [string map [list @ROOT@ $root @GEN@ $gen @CELL@ $cell @OUT@ $out] {
if {[catch {
    source @ROOT@/tech/celab.tcl
    source @ROOT@/tcl/celab/util.tcl
    proc ::celab::util::flat_devices {} { return 0 }
    source @GEN@
    ::celab::@CELL@::draw
    set subs [lmap i [cellname list childinst @CELL@] { instance list celldef $i }]
    ::celab::util::finish @OUT@/mag @OUT@
    cd @OUT@
    foreach d $subs { writeall force $d }
    file rename -force @OUT@/mag/@CELL@.mag @OUT@/@CELL@.mag
    file delete -force @OUT@/mag
} err]} { puts "CELAB-ERROR: $err" }
quit -noprompt
}]
close $f
set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set log [exec magic -dnull -noconsole -rcfile $rc $s </dev/null 2>@1]
file delete $s
if {[regexp -line {^CELAB-ERROR: (.*)$} $log -> why]} { puts stderr $why; exit 1 }
puts [join [lsort [glob -tails -directory $out *.mag *.gds]] \n]
