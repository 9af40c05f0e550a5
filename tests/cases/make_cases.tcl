# tests/cases/make_cases.tcl -- broken answers for the grader, derived from a
# staff reference generator.
#
# Usage: tclsh tests/cases/make_cases.tcl ?-force? ?-out <dir>? ?cell ...?
#   (default: every cells/<cell>/<cell>.tcl that has no <dir>/<cell>/ yet;
#    <dir> is tests/cases, or e.g. build/grade-cases for cases made at test time)
#
# For each cell it writes tests/cases/<cell>/<case>.tcl and <case>.expect:
#   larger       one site wider than the reference, same devices: graded down
#   drc_spacing  two Metal1 shapes m1_space/2 apart in an extra site (M1.b)
#   lvs_short    a Metal1 strap from VSS to VDD in an extra site (shorted rails)
#   lvs_contact  the first NMOS diffusion contact column drawn without its
#                cuts (only when the generator calls dcont ndc)
#   lvs_width    the first NMOS device generator cell made 0.10 um narrower
#                than the generator asks, centred where the asked one would be
#                (only when it calls magic::gencell)
#   lvs_diode    the first antenna diode (sg13g2::dantenna) 0.05 um shorter
#                (l; a narrower one turns the generator's contact rows and
#                fails DRC first, 0.10 would pass below its 0.45 minimum)
#   pin_missing  the first signal pin drawn as Metal1 without its label (only
#                when the cell has signal pins)
#   and named cases of single cells (edge_pin, swap_ca, swap_set_reset, cut_cross)
# Each case is the reference's text followed by a few lines that wrap the
# celab::util helpers or the draw proc, so it is a self-contained generator the
# grader runs in its safe interpreter.  A generator that sources a sibling
# reference (cells/<a>/<a>.tcl) gets that file inlined in place of the source.
# The .expect file is a Tcl dict: cell grade check reason (a substring).

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tech celab.tcl]

#-----------------------------------------------------------------------
# reference_text: a reference generator as one self-contained text
#   cell   cell name
# result: text, or an error when it reads a file it cannot inline
#-----------------------------------------------------------------------
proc reference_text {cell} {
    global root
    set f [open [file join $root cells $cell $cell.tcl]]; set x [read $f]; close $f
    set out {}
    foreach line [split $x \n] {
        if {[regexp {^\s*source\s} $line]} {
            if {![regexp {(celab_\w+)\s+(celab_\w+)\.tcl} $line -> d n] || $d ne $n
                    || ![file exists [file join $root cells $d $d.tcl]]} {
                error "$cell: cannot inline \"$line\""
            }
            set g [open [file join $root cells $d $d.tcl]]; set y [read $g]; close $g
            lappend out "# ---- inlined from cells/$d/$d.tcl (the reference sources it)" $y "# ---- end of cells/$d/$d.tcl"
            continue
        }
        lappend out $line
    }
    return [join $out \n]
}

# wider: begin draws one site more than asked and returns the asked width, so
# the reference's devices stay where they are; ::celab::case::xs is where the
# extra site starts
set wider {
namespace eval ::celab::case { variable xs 0 }
rename ::celab::util::begin ::celab::case::begin_ref
proc ::celab::util::begin {name n {ties 1}} {
    set w [::celab::case::begin_ref $name [expr {$n + 1}] $ties]
    # the reference's own width, computed as begin computes it (not w - site_w,
    # whose rounding can move a centred drawing by a grid step)
    set ::celab::case::xs [::celab::util::sites $n]
    return $::celab::case::xs
}
}

# after: run the reference's draw, then the case's extra drawing
proc after_draw {cell body} {
    return [string map [list @CELL@ $cell @BODY@ $body] {
rename ::celab::@CELL@::draw ::celab::@CELL@::draw_ref
proc ::celab::@CELL@::draw {} {
    ::celab::@CELL@::draw_ref
    upvar #0 ::celab::T T
    set x1 [expr {$::celab::case::xs + $T(tie_cont_x0)}]
    set x2 [expr {$x1 + $T(m1_wire)}]
@BODY@
}
}]
}

#-----------------------------------------------------------------------
# cases: the case texts of one cell
#   cell   cell name
# result: dict name {text expect}
#-----------------------------------------------------------------------
proc cases {cell} {
    global wider
    set ref [reference_text $cell]
    # a 3.3 V cell (T(hv_cells)): the extra-site drawings on its row's values
    set hv [expr {$cell in $::celab::T(hv_cells)}]
    set rowmap [expr {$hv ? {$T(vdd_y) $T(hv_vdd_y) $T(ndiff_y1) $T(hv_ndiff_y1) $T(pdiff_y2) $T(hv_pdiff_y2)} : {}}]
    set head "# [string repeat - 70]\n# case made by tests/cases/make_cases.tcl from cells/$cell/$cell.tcl"
    set c [dict create]
    dict set c larger [list "$ref\n$head: one site wider than the reference, same devices\n$wider" \
        [dict create cell $cell grade fail check area reason "graded down"]]
    dict set c drc_spacing [list "$ref\n$head: two Metal1 shapes m1_space/2 apart in an extra site\n$wider[after_draw $cell [string map $rowmap {
    ::celab::util::rect m1 $x1 $T(ndiff_y1) $x2 $T(pin_y1)
    ::celab::util::rect m1 $x1 [expr {$T(pin_y1) + $T(m1_space) / 2.0}] $x2 $T(pdiff_y2)}]]" \
        [dict create cell $cell grade fail check drc reason "M1.b"]]
    # the strap is T(m1_w) wide: its right edge stays T(m1_w) from the cell
    # edge, so the cell abuts (a mirrored copy of itself too) and fails at lvs
    dict set c lvs_short [list "$ref\n$head: a Metal1 strap from the VSS rail to the VDD rail in an extra site\n$wider[after_draw $cell [string map $rowmap {
    set x2 [expr {$x1 + $T(m1_w)}]
    ::celab::util::rect m1 $x1 $T(vss_y) $x2 $T(vdd_y)}]]" \
        [dict create cell $cell grade fail check lvs reason "shorted"]]
    if {[regexp {dcont\s+ndc} $ref]} {
        dict set c lvs_contact [list "$ref\n$head: the first NMOS contact column without its cuts\n[string map [list @C@ $cell] {
namespace eval ::celab::case { variable cut_left 1 }
rename ::celab::util::dcont ::celab::case::dcont_ref
proc ::celab::util::dcont {type x y1 y2} {
    upvar #0 ::celab::T T
    if {$type eq "ndc" && $::celab::case::cut_left} {
        set ::celab::case::cut_left 0
        # the diffusion and the Metal1 of the column, no contact between them
        ::celab::util::rect ndiff $x $y1 [expr {$x + $T(cont)}] $y2
        ::celab::util::rect m1 $x [expr {$y1 - $T(m1_end_enc)}] [expr {$x + $T(cont)}] [expr {$y2 + $T(m1_end_enc)}]
        return
    }
    ::celab::case::dcont_ref $type $x $y1 $y2
}
}]" [dict create cell $cell grade fail check lvs reason "LVS"]]
    }
    if {[regexp {magic::gencell\s+sg13g2::sg13_(lv|hv)_nmos} $ref -> kind]} {
        dict set c lvs_width [list "$ref\n$head: the first NMOS generated 0.10 um narrower than asked, its Activ centred where the asked one would be (so that contacts the generator centres stay where the wiring expects them)\n[string map [list @C@ $cell @K@ $kind] {
namespace eval ::celab::case { variable narrow 1; variable inst "" }
rename ::magic::gencell ::celab::case::gencell_ref
proc ::magic::gencell {gen inst args} {
    if {[string match *sg13_@K@_nmos $gen] && $::celab::case::narrow && [dict exists $args w]} {
        set ::celab::case::narrow 0
        set ::celab::case::inst $inst
        dict set args w [expr {[dict get $args w] - 0.10}]
    }
    ::celab::case::gencell_ref $gen $inst {*}$args
}
rename ::celab::util::place ::celab::case::place_ref
proc ::celab::util::place {inst x y {orient N}} {
    if {$inst eq $::celab::case::inst} { set y [expr {$y + 0.05}] }
    ::celab::case::place_ref $inst $x $y $orient
}
}]" [dict create cell $cell grade fail check lvs reason "LVS"]]
    }
    if {[regexp {magic::gencell\s+sg13g2::dantenna} $ref]} {
        dict set c lvs_diode [list "$ref\n$head: the first antenna diode generated 0.05 um shorter (l) than asked\n[string map [list @C@ $cell] {
namespace eval ::celab::case { variable narrow 1 }
rename ::magic::gencell ::celab::case::gencell_ref
proc ::magic::gencell {gen inst args} {
    if {[string match *dantenna $gen] && $::celab::case::narrow && [dict exists $args l]} {
        set ::celab::case::narrow 0
        dict set args l [format %.3f [expr {[dict get $args l] - 0.05}]]
    }
    ::celab::case::gencell_ref $gen $inst {*}$args
}
}]" [dict create cell $cell grade fail check lvs reason "LVS"]]
    }
    set pins {}
    regexp -line {variable\s+pins\s+\{([^\}]*)\}} $ref -> pins
    if {[llength $pins]} {
        set p [lindex $pins 0]
        dict set c pin_missing [list "$ref\n$head: pin $p drawn without its label\n[string map [list @P@ $p] {
rename ::celab::util::pin ::celab::case::pin_ref
proc ::celab::util::pin {name x1 y1 x2 y2 {dir input}} {
    if {$name eq "@P@"} {
        ::celab::util::rect m1 $x1 $y1 $x2 $y2
        return
    }
    ::celab::case::pin_ref $name $x1 $y1 $x2 $y2 $dir
}
}]" [dict create cell $cell grade fail check template reason "missing $p"]]
    }
    # named cases of single cells
    switch -- $cell {
        celab_rostage_1 - celab_rostage_2 - celab_rostage_4 {
            dict set c stack_swapped [list "$ref\n$head: the EN and A pin labels swapped: the same NAND with its series stack in the other order (a valid answer, cells/$cell/alt/stack_swapped.cdl)\n[string map [list @C@ $cell] {
rename ::celab::util::pin ::celab::case::pin_ref
proc ::celab::util::pin {name x1 y1 x2 y2 {dir input}} {
    switch -- $name { A { set name EN } EN { set name A } }
    ::celab::case::pin_ref $name $x1 $y1 $x2 $y2 $dir
}
}]" [dict create cell $cell grade pass check - reason ""]]
            if {$cell ne "celab_rostage_1"} { return $c }
            dict set c edge_pin [list "$ref\n$head: the EN and A pin pads drawn out to 0.05 um from the cell edges (clean alone; two such cells side by side leave 0.10 um of Metal1 space, M1.b)\n[string map [list @C@ $cell] {
namespace eval ::celab::case { variable w 0 }
rename ::celab::util::begin ::celab::case::begin_ref
proc ::celab::util::begin {args} { set ::celab::case::w [::celab::case::begin_ref {*}$args] }
rename ::celab::util::pin ::celab::case::pin_ref
proc ::celab::util::pin {name x1 y1 x2 y2 {dir input}} {
    switch -- $name {
        EN { set x1 0.05 }
        A  { set x2 [expr {$::celab::case::w - 0.05}] }
    }
    ::celab::case::pin_ref $name $x1 $y1 $x2 $y2 $dir
}
}]" [dict create cell $cell grade fail check abut reason "M1.b"]]
        }
        celab_arbstage_1 {
            dict set c swap_ca [list "$ref\n$head: challenge and data swapped (the C pin labelled A, the A pin labelled C)\n[string map [list @C@ $cell] {
rename ::celab::util::pin ::celab::case::pin_ref
proc ::celab::util::pin {name x1 y1 x2 y2 {dir input}} {
    switch -- $name { A { set name C } C { set name A } }
    ::celab::case::pin_ref $name $x1 $y1 $x2 $y2 $dir
}
}]" [dict create cell $cell grade fail check lvs reason "Netlists don't match"]]
        }
        celab_alarm_1 {
            dict set c swap_set_reset [list "[edit $ref \
                {::celab::nandpair::draw celab_alarm_1 $sites SET_B RESET_B Q Q_N]} \
                {::celab::nandpair::draw celab_alarm_1 $sites RESET_B SET_B Q Q_N]}]\n$head: SET_B and RESET_B swapped (the draw call above)" \
                [dict create cell $cell grade fail check lvs reason "Netlists don't match"]]
        }
        celab_alarm_2 {
            dict set c swap_set_reset [list "$ref\n$head: the SET_B and RESET_B pin labels swapped\n[string map [list @C@ $cell] {
rename ::celab::util::pin ::celab::case::pin_ref
proc ::celab::util::pin {name x1 y1 x2 y2 {dir input}} {
    switch -- $name { SET_B { set name RESET_B } RESET_B { set name SET_B } }
    ::celab::case::pin_ref $name $x1 $y1 $x2 $y2 $dir
}
}]" [dict create cell $cell grade fail check lvs reason "Netlists don't match"]]
        }
        celab_alarm_hv_1 {
            dict set c swap_set_reset [list "[edit $ref \
                {foreach {k name} {0 SET_B 3 RESET_B}} \
                {foreach {k name} {0 RESET_B 3 SET_B}}]\n$head: SET_B and RESET_B pads swapped (the foreach over the input gates)" \
                [dict create cell $cell grade fail check lvs reason "Netlists don't match"]]
            dict set c lv_device [list "[edit $ref \
                {magic::gencell sg13g2::sg13_hv_nmos MN} \
                {magic::gencell sg13g2::sg13_lv_nmos MN   ;# case: a 1.2 V NMOS in the 3.3 V cell}]\n$head: the NMOS strip placed with the 1.2 V generator (marked \"case:\" above)" \
                [dict create cell $cell grade fail check build reason "refused: magic::gencell sg13g2::sg13_lv_nmos is not allowed"]]
            dict set c gate_short [list "[edit $ref \
                {magic::gencell sg13g2::sg13_hv_nmos MN w $T(hv_nmos_w) {*}$dev} \
                {magic::gencell sg13g2::sg13_hv_nmos MN w $T(hv_nmos_w) {*}$dev l 0.40   ;# case: shorter than Gat.a3}]\n$head: the 3.3 V NMOS asked with a 0.40 um gate (Gat.a3: 0.45; marked \"case:\" above)" \
                [dict create cell $cell grade fail check build reason "l \"0.40\" is not a number in 0.45..10"]]
            dict set c edge_metal [list "[edit $ref \
                {    # Q: NMOS column 0 up to the Q track, PMOS column 1 down to it, gate 2} \
                {    rect m1 0.02 $pmb $cx(0) [expr {$pmb + 2 * $T(m1_wire)}]   ;# case: VDD Metal1 out to 0.02 um from the left edge
    # Q: NMOS column 0 up to the Q track, PMOS column 1 down to it, gate 2}]\n$head: the left VDD strap widened to 0.02 um from the cell edge (marked \"case:\" above): clean alone, M1.b beside the next cell in the array of itself" \
                [dict create cell $cell grade fail check abut reason "M1.b"]]
            dict set c nwell_space [list "$ref\n$head: an N+ Activ 0.40 um below the NWell in an extra site (1.2 V NW.d 0.31 met, 3.3 V NW.d1 0.62 not)\n$wider[after_draw $cell {
    set y2 [expr {$T(hv_nwell_y1) - 0.40}]
    ::celab::util::rect ndiff $x1 [expr {$y2 - 2 * $T(m1_wire)}] $x2 $y2}]" \
                [dict create cell $cell grade fail check drc reason "NW.d1"]]
        }
        celab_mtrng_1 {
            dict set c falls_zero [list "[edit $ref \
                {    rect m1 $xA [lindex $lp 0] [expr {$xA2 + $c}] [lindex $lp 1]} \
                {    rect m1 $xA [lindex $lp 0] [expr {$xA2 + $c}] [lindex $lp 1]
    rect m1 $xA [lindex $ln 0] [expr {$xA2 + $c}] [lindex $lp 1]   ;# case: a Metal1 plate on node A}]\n$head: a Metal1 plate on latch node A between its two straps (marked \"case:\" above): a valid layout with an extra load on A, which must grade pass. Measured on its extraction with the skew bench: it still resolves to 1 at 0 nA like the reference (the generator-built reference of issue 11; a plate on B did the same), so it no longer shows a layout that falls the other way" \
                [dict create cell $cell grade pass check - reason ""]]
        }
        celab_srpuf_1 {
            dict set c cut_cross [list "[edit $ref \
                {rect m1 $sx1 $hwb [expr {$rl + $lw}] $hwt                  ;# left output -> right fb gate} \
                {rect m1 [expr {$sx2 + $ms}] $hwb [expr {$rl + $lw}] $hwt   ;# case: cut, starts a Metal1 space right of the left output strap}]\n$head: the cross-coupling track from the left output to the right feedback gate cut at the output (marked \"case:\" above)" \
                [dict create cell $cell grade fail check lvs reason "Netlists don't match"]]
        }
    }
    return $c
}

#-----------------------------------------------------------------------
# edit: the reference text with one line replaced (the case's only edit)
#   ref   reference text;  old  the exact text to replace (must occur once)
#   new   its replacement
# result: the edited text as a whole generator (replaces ref, so the caller
#         uses it instead of ref)
#-----------------------------------------------------------------------
proc edit {ref old new} {
    set i [string first $old $ref]
    if {$i < 0 || [string first $old $ref [expr {$i + 1}]] >= 0} {
        error "edit: \"$old\" does not occur exactly once in the reference"
    }
    return [string map [list $old $new] $ref]
}

set force 0
set out $here
while {[string match -* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        -force { set force 1; set argv [lrange $argv 1 end] }
        -out { set out [file normalize [lindex $argv 1]]; set argv [lrange $argv 2 end] }
        default { puts stderr "usage: make_cases.tcl ?-force? ?-out dir? ?cell ...?"; exit 2 }
    }
}
set cells $argv
if {![llength $cells]} {
    foreach d [lsort [glob -nocomplain -type d [file join $root cells celab_*]]] {
        set c [file tail $d]
        if {[file exists [file join $d $c.tcl]] && ($force || ![file isdirectory [file join $out $c]])} { lappend cells $c }
    }
}
foreach cell $cells {
    if {[catch {cases $cell} c]} { puts "skipped $cell: $c"; continue }
    set dir [file join $out $cell]
    file mkdir $dir
    dict for {name v} $c {
        lassign $v text expect
        set f [open [file join $dir $name.tcl] w]; puts -nonewline $f $text\n; close $f
        set f [open [file join $dir $name.expect] w]; puts $f $expect; close $f
    }
    puts "$cell: [join [dict keys $c] {, }]"
}
