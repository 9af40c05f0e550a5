# tcl/celab/char.tcl -- Liberty characterisation of the lab cells with ngspice
#
#   celab lib ?-out DIR? ?CELL ...?    characterise every cell at the six kit
#                                      corners and write DIR/celab13_<corner>.lib
#                                      (default views/); tables in build/char/
#   celab resim ?-lib DIR? ?-corner C? one arc per cell re-simulated at a slew and
#                                      load off the table grid, compared with the
#                                      table's bilinear value (tolerance char_resim_tol)
#   celab libcompare                   reports/compare.md: lab cells beside the kit
#                                      cells (same benches on the kit's SPICE, and
#                                      the kit's own Liberty values)
#   celab datasheet ?CELL ...?         cells/<cell>/datasheet.md from build/char
#
# Stateful cells (ff/latch groups, preset/clear and clock arcs, setup/hold):
# tcl/celab/charseq.tcl, called from plan / assemble / lib_cell / resim here.
#
# Netlists: the lab cell's Magic extraction with coupling C
# (build/ext/<cell>/<cell>_pex.spice, made by ::celab::sim::ensure_pex) and the
# kit's libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, both used in place.
# Model setup (.lib cornerMOSlv.lib <section>, the kit's .spiceinit beside each
# deck, .temp, supply) is ::celab::sim::deck_head; the grid (index_1/index_2) is
# read from the kit's typ Liberty templates, never typed.
#
# One ngspice process per timing arc: the deck holds one instance of the cell per
# (slew, load) grid point, each with its own supply, input source and load, so a
# single transient sweeps the whole 7x7 table; T(char_jobs) processes run at once.
#
# Conventions (the kit's Liberty header): delay 50%-50%, transition 20%-80%
# (slew_derate 1, so a table slew s is a linear ramp of s/0.6 from 0 to VDD),
# internal energy in pJ = the mean of the energy through VDD and through VSS
# over the transition, less half the load's C*VDD^2 (edge_energy: the kit's
# convention, reproduced on kit nand2_1), leakage in pW,
# capacitance in pF = input charge / VDD on the input edge at grid point [3][3].

namespace eval ::celab::char {
    variable corners {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C typ_1p50V_25C slow_1p35V_125C fast_1p65V_m40C}
    # the 3.3 V cells (T(hv_cells)) have their own Liberty at these corners,
    # named as the kit names its corners; they are in no 1.2 V Liberty
    variable hv_corners {typ_3p30V_25C slow_3p00V_125C}
    variable kittext
    array set kittext {}
    # lab cell -> kit cells it is compared with (count x cell)
    variable kitpair {
        celab_rostage_1 {1 sg13g2_nand2_1}
        celab_rostage_2 {1 sg13g2_nand2_2}
        celab_arbstage_1 {2 sg13g2_mux2_1}
        celab_shield_1  {1 sg13g2_xnor2_1}
        celab_arbiter_1 {2 sg13g2_nand2_1}
        celab_srpuf_1   {1 sg13g2_dlhq_1}
        celab_alarm_1   {1 sg13g2_dlhq_1}
        celab_mtrng_1   {1 sg13g2_dlhq_1}
        celab_glitch_1  {1 sg13g2_dfrbp_1}
        celab_decap_1   {1 sg13g2_decap_4}
        celab_decap_4   {1 sg13g2_decap_4}
        celab_decap_8   {1 sg13g2_decap_8}
        celab_rostage_4 {1 sg13g2_nand2_2}
        celab_shield_2  {1 sg13g2_xnor2_1}
        celab_alarm_2   {1 sg13g2_dlhq_1}
        celab_antenna_1 {1 sg13g2_antennanp}
    }
}
namespace eval ::celab::char {
    # cell families (name without the _<drive> suffix) and whether a synthesis
    # tool may pick them for ordinary logic: a reason = dont_use : true
    # (OpenROAD and ORFS still place them where a netlist instantiates them,
    # as the lab block does); "" = may be used. A family not listed is
    # dont_use (never inferred until it is described here)
    variable dont_use {
        celab_glitch     {canary flop: fails first under a supply dip by design}
        celab_srpuf      {PUF bit: its state after reset is mismatch, not logic}
        celab_arbstage   {arbiter-PUF switch: its delay is the secret}
        celab_arbiter    {arbiter: a metastable race decision}
        celab_mtrng      {TRNG latch: resolves at random}
        celab_rostage    {ring-oscillator stage: its delay is the measurement}
        celab_alarm      {sticky alarm latch}
        celab_alarm_hv   {sticky alarm latch}
        celab_tap        {well tap}
        celab_decap      {decoupling capacitor}
        celab_antenna    {antenna diode}
        celab_shield     {}
    }
}
namespace eval ::celab::cmd {}

proc ::celab::char::T {name} { ::celab::sim::T $name }
proc ::celab::char::root {} { ::celab::sim::root }

#-----------------------------------------------------------------------
# corner: model section, supply and temperature of a kit-named corner
#   name   typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C | typ_1p50V_25C |
#          slow_1p35V_125C | fast_1p65V_m40C (the kit's six Liberty corners), or
#          for the 3.3 V cells typ_3p30V_25C | slow_3p00V_125C (cornerMOShv.lib)
# result: dict name lib vdd temp (for ::celab::sim::deck_head; libfile
#         cornerMOShv.lib at a 3.3 V corner)
#-----------------------------------------------------------------------
proc ::celab::char::corner {name} {
    switch -- $name {
        typ_1p20V_25C   { set k {mos_typ vdd temp} }
        slow_1p08V_125C { set k {mos_slow vdd_slow temp_slow} }
        fast_1p32V_m40C { set k {mos_fast vdd_fast temp_fast} }
        typ_3p30V_25C   { set k {hv_mos_typ hv_vdd temp} }
        slow_3p00V_125C { set k {hv_mos_slow hv_vdd_slow temp_slow} }
        typ_1p50V_25C   { set k {mos_typ vdd_typ_hi temp} }
        slow_1p35V_125C { set k {mos_slow vdd_slow_hi temp_slow} }
        fast_1p65V_m40C { set k {mos_fast vdd_fast_hi temp_fast} }
        default { error "unknown corner $name" }
    }
    lassign $k l v t
    if {[string match hv_* $l]} {
        return [dict create name $name lib [T $l] vdd [T $v] temp [T $t] libfile cornerMOShv.lib]
    }
    return [dict create name $name lib [T $l] vdd [T $v] temp [T $t]]
}

#-----------------------------------------------------------------------
# corner_hv: is a corner one of the 3.3 V cells' corners?
#   name   corner name
# result: 1 or 0
#-----------------------------------------------------------------------
proc ::celab::char::corner_hv {name} {
    return [dict exists [corner $name] libfile]
}

#-----------------------------------------------------------------------
# kit_lib / kit_text: the kit's Liberty file of a corner and its text (cached)
#   corner   corner name
# result: path / text
#-----------------------------------------------------------------------
proc ::celab::char::kit_lib {corner} {
    return [file join [::celab::main::pdk] libs.ref sg13g2_stdcell lib sg13g2_stdcell_$corner.lib]
}
proc ::celab::char::kit_text {corner} {
    variable kittext
    if {![info exists kittext($corner)]} {
        set f [open [kit_lib $corner]]; set kittext($corner) [read $f]; close $f
    }
    return $kittext($corner)
}

#-----------------------------------------------------------------------
# block: the brace-matched Liberty group that starts at a header
#   text     Liberty text
#   header   exact group header, e.g. "cell (sg13g2_nand2_1)"
# result: the group text from the header to its closing brace ("" if absent)
#-----------------------------------------------------------------------
proc ::celab::char::block {text header} {
    set a [string first "$header \{" $text]
    if {$a < 0} { return "" }
    return [block_at $text $a]
}
proc ::celab::char::block_at {text a} {
    set i [string first "\{" $text $a]
    set depth 0
    set n [string length $text]
    for {} {$i < $n} {incr i} {
        set ch [string index $text $i]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} {
            incr depth -1
            if {$depth == 0} { return [string range $text $a $i] }
        }
    }
    error "unbalanced group at $a"
}

#-----------------------------------------------------------------------
# groups: every group of a kind directly in a Liberty text
#   text   Liberty text (a cell or pin group)
#   re     regexp of the group header, e.g. {pin \((\w+)\)}
# result: list of {name text} (name: the first parenthesised match or "")
#-----------------------------------------------------------------------
proc ::celab::char::groups {text re} {
    set out {}
    set pos 0
    while {[regexp -start $pos -indices "$re \\\{" $text all]} {
        set hdr [string range $text {*}$all]
        set name ""
        regexp $re $hdr -> name
        set b [block_at $text [lindex $all 0]]
        lappend out [list $name $b]
        set pos [expr {[lindex $all 0] + [string length $b]}]
    }
    return $out
}

#-----------------------------------------------------------------------
# lib_cell_parse: the numbers of one cell in a Liberty text
#   text   Liberty text
#   cell   cell name
# result: dict area leak pins {pin {dir cap}} arcs {{from to type tables
#         {cell_rise {i1 i2 values} ...}} ...} power {{from to tables} ...}
#         cons {{from to type tables {rise_constraint ...}}} (setup/hold/
#         recovery/removal groups of input pins);
#         empty dict when the cell is absent
#-----------------------------------------------------------------------
proc ::celab::char::lib_cell_parse {text cell} {
    set b [block $text "cell ($cell)"]
    if {$b eq ""} { return {} }
    set r [dict create area "" leak "" pins {} arcs {} power {} cons {}]
    regexp {\n    area : ([-0-9.e+]+);} $b -> x; dict set r area $x
    if {[regexp {cell_leakage_power : ([-0-9.e+]+);} $b -> x]} { dict set r leak $x }
    foreach pg [groups $b {pin \((\w+)\)}] {
        lassign $pg pin pt
        regexp {direction : "?(\w+)"?;} $pt -> dir
        set cap ""
        regexp {\n      capacitance : ([-0-9.e+]+);} $pt -> cap
        dict set r pins $pin [dict create dir $dir cap $cap]
        foreach {kind re} {arcs {timing \(\)} power {internal_power \(\)}} {
            foreach tg [groups $pt $re] {
                set tt [lindex $tg 1]
                set from ""
                regexp {related_pin : "(\w+)"} $tt -> from
                set ttype combinational
                regexp {timing_type : (\w+);} $tt -> ttype
                set wh ""
                regexp {\n        when : "([^"]*)";} $tt -> wh
                set tabs [dict create]
                foreach q {cell_rise cell_fall rise_transition fall_transition rise_power fall_power rise_constraint fall_constraint} {
                    foreach qg [groups $tt "$q \\((\\w*)\\)"] {
                        set qt [lindex $qg 1]
                        regexp {index_1 \("([^"]*)"\)} $qt -> i1
                        set i2 ""
                        regexp {index_2 \("([^"]*)"\)} $qt -> i2
                        set vals [lmap row [regexp -all -inline {"[^"]*"} [string range $qt [string first values $qt] end]] {
                            lmap v [split [string trim $row {"}] ,] {string trim $v}
                        }]
                        dict set tabs $q [list [lmap v [split $i1 ,] {string trim $v}] [lmap v [split $i2 ,] {string trim $v}] $vals]
                    }
                }
                # setup/hold/recovery/removal groups: key cons
                if {$kind eq "arcs" && [regexp {^(setup|hold|recovery|removal)_} $ttype]} {
                    dict lappend r cons [dict create from $from to $pin type $ttype tables $tabs]
                } else {
                    dict lappend r $kind [dict create from $from to $pin type $ttype when $wh tables $tabs]
                }
            }
        }
    }
    return $r
}

#-----------------------------------------------------------------------
# bilinear: table value at (slew, load) by bilinear interpolation
#   tab    {index_1 index_2 values}
# result: value (extrapolates linearly outside the grid)
#-----------------------------------------------------------------------
proc ::celab::char::bilinear {tab x y} {
    lassign $tab i1 i2 v
    set seg {{idx x} {
        set n [llength $idx]
        for {set k 0} {$k < $n - 2} {incr k} { if {$x <= [lindex $idx $k+1]} break }
        set a [lindex $idx $k]; set b [lindex $idx $k+1]
        list $k [expr {($x - $a) / double($b - $a)}]
    }}
    lassign [apply $seg $i1 $x] k u
    lassign [apply $seg $i2 $y] l w
    set v00 [lindex $v $k $l]; set v01 [lindex $v $k [expr {$l + 1}]]
    set v10 [lindex $v [expr {$k + 1}] $l]; set v11 [lindex $v [expr {$k + 1}] [expr {$l + 1}]]
    return [expr {(1 - $u) * (1 - $w) * $v00 + (1 - $u) * $w * $v01 + $u * (1 - $w) * $v10 + $u * $w * $v11}]
}

#-----------------------------------------------------------------------
# grid: the kit's table indices (typ Liberty templates)
# result: dict slew {index_1} load {index_2} cons {constraint index}
#-----------------------------------------------------------------------
proc ::celab::char::grid {} {
    set t [kit_text typ_1p20V_25C]
    set g [dict create]
    foreach {key hdr} {delay "lu_table_template (TIMING_DELAY_7x7ds1)" cons "lu_table_template (CONSTRAINT_4x4)"} {
        set b [block $t $hdr]
        if {$b eq ""} { error "kit Liberty has no $hdr" }
        regexp {index_1 \("([^"]*)"\)} $b -> i1
        set i1 [lmap v [split $i1 ,] {string trim $v}]
        if {$key eq "delay"} {
            regexp {index_2 \("([^"]*)"\)} $b -> i2
            dict set g slew $i1
            dict set g load [lmap v [split $i2 ,] {string trim $v}]
        } else {
            dict set g cons $i1
        }
    }
    return $g
}

#-----------------------------------------------------------------------
# fexpr / fvalue: a Liberty function as a Tcl expression, and its value
#   func   Liberty function text (! * & + | ^ and parentheses)
#   vals   dict pin -> 0|1
# result: expression text / 0|1
#-----------------------------------------------------------------------
proc ::celab::char::fexpr {func} {
    set e ""
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z_0-9]*|[!*&+|^()]|\S} $func] {
        switch -- $tok {
            * - & { append e " && " }
            + - | { append e " || " }
            ^ { append e " ^ " }
            ! - ( - ) { append e $tok }
            default { append e "\[dict get \$vals $tok\]" }
        }
    }
    return $e
}
proc ::celab::char::fvalue {func vals} {
    return [expr [fexpr $func] ? 1 : 0]
}

#-----------------------------------------------------------------------
# vecs: every input vector of n inputs, first input most significant
# result: list of lists of 0/1
#-----------------------------------------------------------------------
proc ::celab::char::vecs {n} {
    set out {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set vec {}
        for {set i 0} {$i < $n} {incr i} { lappend vec [expr {($v >> ($n - 1 - $i)) & 1}] }
        lappend out $vec
    }
    return $out
}

#-----------------------------------------------------------------------
# sop: a Liberty function from a truth column (kit style: * and +)
#   ins    input names
#   col    dict vec -> 0|1
# result: "!(...)" of the zeros when they are fewer, else the sum of the ones;
#         "0" / "1" for constants
#-----------------------------------------------------------------------
proc ::celab::char::sop {ins col} {
    set ones {}; set zeros {}
    dict for {v o} $col { if {$o} { lappend ones $v } else { lappend zeros $v } }
    if {![llength $zeros]} { return 1 }
    if {![llength $ones]} { return 0 }
    set term {{v ins} {
        join [lmap i $ins x $v {expr {$x ? $i : "!$i"}}] *
    }}
    if {[llength $zeros] < [llength $ones]} {
        set t [lmap v $zeros {apply $term $v $ins}]
        return [expr {[llength $t] == 1 ? "!([lindex $t 0])" : "!([join [lmap x $t {string cat ( $x )}] +])"}]
    }
    set t [lmap v $ones {apply $term $v $ins}]
    return [expr {[llength $t] == 1 ? [lindex $t 0] : [join [lmap x $t {string cat ( $x )}] +]}]
}

#-----------------------------------------------------------------------
# when: a Liberty 'when' condition of an input vector (kit style)
#   ins vec
# result: text such as "!A&B"
#-----------------------------------------------------------------------
proc ::celab::char::when {ins vec} {
    return [join [lmap i $ins x $vec {expr {$x ? $i : "!$i"}}] &]
}

#-----------------------------------------------------------------------
# lab_desc: what the characteriser needs to know about a lab cell
#   cell   lab cell
# result: dict name netlist subckt ports inputs outputs truth (vec -> outs)
#         kind comb|phys|seq sites area footprint drive
#-----------------------------------------------------------------------
proc ::celab::char::lab_desc {cell} {
    set r [root]
    set info [::celab::views::cell_info $cell]
    set ins {}; set outs {}
    foreach {p d} [dict get $info pins] {
        if {$p in {VDD VSS}} continue
        if {$d eq "INPUT"} { lappend ins $p } elseif {$d eq "OUTPUT"} { lappend outs $p }
    }
    set pex [::celab::sim::ensure_pex $cell]
    set a [::celab::sim::lab_area $cell]
    set d [dict create name $cell netlist $pex subckt $cell ports [::celab::sim::subckt_ports $pex $cell] \
               sites [dict get $a sites] area [expr {[dict get $a sites] * [::celab::sim::tv $cell site_w] * [::celab::sim::tv $cell row_h]}] \
               footprint [regsub {_\d+$} [regsub {^celab_} $cell ""] ""] \
               drive [expr {[regexp {_(\d+)$} $cell -> n] ? $n : 1}] \
               kind phys inputs {} outputs {} truth {}]
    # no output (decap, tap; the antenna diode has an input): physical cell,
    # its inputs held at each state for leakage and ramped for capacitance
    if {![llength $outs]} { dict set d inputs $ins; return $d }
    set vfile [file join $r cells $cell $cell.v]
    if {![file exists $vfile]} { error "$cell: no Verilog model $vfile" }
    set model [::celab::sim::vmodel $vfile $cell]
    # pin order of the CDL; the model must agree on the pins
    foreach p [concat $ins $outs] {
        if {$p ni [concat [dict get $model inputs] [dict get $model outputs]]} { error "$cell: pin $p not in $vfile" }
    }
    if {[dict get $model seq]} { dict set d kind seq; dict set d inputs $ins; dict set d outputs $outs; return $d }
    set t [::celab::sim::truth $vfile $cell $model [file join $r build char icarus $cell]]
    # reorder to the CDL's input order
    set mi [dict get $model inputs]; set mo [dict get $model outputs]
    set truth [dict create]
    foreach v [vecs [llength $ins]] {
        set mv [lmap i $mi {lindex $v [lsearch -exact $ins $i]}]
        set o [dict get $t $mv]
        dict set truth $v [lmap p $outs {lindex $o [lsearch -exact $mo $p]}]
    }
    dict set d kind comb; dict set d inputs $ins; dict set d outputs $outs; dict set d truth $truth
    return $d
}

#-----------------------------------------------------------------------
# kit_desc: the same for a kit cell, from its Liberty pins and SPICE netlist
#   kit    kit cell name (combinational or decap)
# result: dict as lab_desc
#-----------------------------------------------------------------------
proc ::celab::char::kit_desc {kit} {
    set b [block [kit_text typ_1p20V_25C] "cell ($kit)"]
    if {$b eq ""} { error "kit Liberty has no cell $kit" }
    set spice [::celab::sim::kit_spice]
    set a [::celab::sim::kit_area $kit]
    regexp {area : ([0-9.]+)} $b -> area
    set d [dict create name $kit netlist $spice subckt $kit ports [::celab::sim::subckt_ports $spice $kit] \
               sites [dict get $a sites] area $area footprint "" drive [expr {[regexp {_(\d+)$} $kit -> n] ? $n : 1}] \
               kind phys inputs {} outputs {} truth {}]
    set ins {}; set outs {}; set func [dict create]
    foreach pg [groups $b {pin \((\w+)\)}] {
        lassign $pg p body
        regexp {direction : "(\w+)"} $body -> dir
        if {$dir eq "input"} { lappend ins $p } elseif {$dir eq "output"} {
            lappend outs $p
            if {![regexp {function : "([^"]*)"} $body -> fn]} { dict set d kind seq }
            dict set func $p $fn
        }
    }
    # no output (decap, fill, antenna diode): a physical cell, its inputs kept
    if {![llength $outs]} { dict set d inputs $ins; return $d }
    if {[regexp {\y(ff|latch) \(} $b]} { dict set d kind seq; dict set d inputs $ins; dict set d outputs $outs; return $d }
    set truth [dict create]
    foreach v [vecs [llength $ins]] {
        set vals [dict create]
        foreach i $ins x $v { dict set vals $i $x }
        dict set truth $v [lmap o $outs {fvalue [dict get $func $o] $vals}]
    }
    dict set d kind comb; dict set d inputs $ins; dict set d outputs $outs; dict set d truth $truth
    return $d
}

#-----------------------------------------------------------------------
# arcs: the timing arcs of a combinational cell from its truth table
#   desc   cell description
# result: list of dicts from to sense positive_unate|negative_unate|non_unate
#         vecs {side vectors with from=0 under which from controls to}
#         (non_unate: one vector of each polarity)
#-----------------------------------------------------------------------
proc ::celab::char::arcs {desc} {
    set ins [dict get $desc inputs]; set outs [dict get $desc outputs]
    set t [dict get $desc truth]
    set res {}
    foreach o $outs {
        set oi [lsearch -exact $outs $o]
        foreach i $ins {
            set ii [lsearch -exact $ins $i]
            set pos ""; set neg ""
            foreach v [dict keys $t] {
                if {[lindex $v $ii] != 0} continue
                set a [lindex [dict get $t $v] $oi]
                set b [lindex [dict get $t [lreplace $v $ii $ii 1]] $oi]
                if {$a == 0 && $b == 1 && $pos eq ""} { set pos $v }
                if {$a == 1 && $b == 0 && $neg eq ""} { set neg $v }
            }
            if {$pos eq "" && $neg eq ""} continue
            set sense [expr {$pos eq "" ? "negative_unate" : ($neg eq "" ? "positive_unate" : "non_unate")}]
            lappend res [dict create from $i to $o sense $sense vecs [lsearch -all -inline -not -exact [list $pos $neg] ""]]
        }
    }
    return $res
}

#-----------------------------------------------------------------------
# nodes: deck nodes of a subckt instance
#   desc   cell description
#   id     instance tag
#   vddn   its supply node
# result: node list in port order (inputs/outputs as <pin>_<id>)
#-----------------------------------------------------------------------
proc ::celab::char::nodes {desc id vddn} {
    set pins [concat [dict get $desc inputs] [dict get $desc outputs]]
    return [lmap p [dict get $desc ports] {
        set u [string toupper $p]
        if {$u in $::celab::sim::supplies_hi} { set vddn } \
        elseif {$u in $::celab::sim::supplies_lo || $u in {VSUBS SUB}} { set x 0 } \
        elseif {[lsearch -nocase -exact $pins $p] >= 0} { string tolower "${p}_$id" } \
        else { error "[dict get $desc name]: port $p is not a pin" }
    }]
}

#-----------------------------------------------------------------------
# arc_deck: one ngspice process that sweeps an arc over a slew x load grid:
#       one instance of the cell, its input ramp and load changed point by
#       point in a .control block (alter, tran)
#   desc arc corner   cell description, arc dict (arcs), corner dict
#   vec               side-input vector (inputs order, 'from' at 0)
#   slews loads       grid (ns, pF); the input ramps 0->1 at t1 and 1->0 at t2
# result: deck text; measurement names <q><e>_<k>_<l> with e = 1 | 2 (edge
#         after t1 / t2) and q in d (delay), t (output transition),
#         q (supply charge), s (static supply current after the edge),
#         c (input charge); a point's times: dict t1 t2 tstop per "k,l" in key pts
#-----------------------------------------------------------------------
proc ::celab::char::arc_deck {desc arc corner vec slews loads} {
    set vdd [dict get $corner vdd]
    set ins [dict get $desc inputs]
    set from [dict get $arc from]; set to [dict get $arc to]
    set fi [lsearch -exact $ins $from]
    set oi [lsearch -exact [dict get $desc outputs] $to]
    set up [lindex [dict get [dict get $desc truth] [lreplace $vec $fi $fi 1]] $oi]
    set e1 [expr {$up ? "rise" : "fall"}]; set e2 [expr {$up ? "fall" : "rise"}]
    set span [expr {[T meas_slew_hi] - [T meas_slew_lo]}]
    set h [expr {$vdd / 2.0}]
    set lo [expr {$vdd * [T meas_slew_lo]}]; set hi [expr {$vdd * [T meas_slew_hi]}]
    set d [::celab::sim::deck_head "celab char [dict get $desc name] $from->$to [dict get $corner name]" $corner [list [dict get $desc netlist]]]
    set t1 0.5
    append d "Vin in 0 PULSE(0 $vdd ${t1}n 0.1n 0.1n 1n 1u)\n"
    set pins [concat $ins [dict get $desc outputs]]
    foreach i $ins x $vec {
        if {$i ne $from} { append d "V$i side_[string tolower $i] 0 [expr {$x * $vdd}]\n" }
    }
    set nl [lmap p [dict get $desc ports] {
        set u [string toupper $p]
        if {$u in $::celab::sim::supplies_hi} { set x vdd } \
        elseif {$u in $::celab::sim::supplies_lo || $u in {VSUBS SUB}} { set x vss } \
        elseif {[string equal -nocase $p $from]} { set x in } \
        elseif {[string equal -nocase $p $to]} { set x out } \
        elseif {[lsearch -nocase -exact $ins $p] >= 0} { string tolower side_$p } \
        elseif {[lsearch -nocase -exact $pins $p] >= 0} { string tolower other_$p } \
        else { error "[dict get $desc name]: port $p is not a pin" }
    }]
    append d "Xdut [join $nl { }] [dict get $desc subckt]\n"
    append d "Cl out 0 1f\n" [step_src] [sense_src]
    append d ".control\n"
    set pts [dict create]
    set k 0
    foreach s $slews {
        set r [expr {$s / $span}]
        set l 0
        foreach c $loads {
            set t2 [expr {$t1 + $r + [settle $c $loads]}]
            set tstop [expr {$t2 + $r + [settle $c $loads]}]
            dict set pts $k,$l [dict create t1 $t1 t2 $t2 tstop $tstop]
            set id ${k}_$l
            # alter (no reset: a reset re-reads the models, 0.3 s a point)
            append d [format "alter @Vin\[pulse\] = \[ 0 %s %.6gn %.6gn %.6gn %.6gn 1u \]\nalter Cl = %.6gp\n" $vdd $t1 $r $r [expr {$t2 - $t1 - $r}] $c]
            append d [tran_line $tstop]
            foreach q {1 2} t [list $t1 $t2] e [list $e1 $e2] ie {rise fall} te [list $t2 $tstop] {
                set va [expr {$e eq "rise" ? $lo : $hi}]; set vb [expr {$e eq "rise" ? $hi : $lo}]
                set tb [format %.6gn [expr {$te - 0.01}]]
                append d "meas tran d${q}_$id trig v(in) val=$h td=${t}n $ie=1 targ v(out) val=$h td=${t}n $e=1\n"
                append d "meas tran t${q}_$id trig v(out) val=$va td=${t}n $e=1 targ v(out) val=$vb td=${t}n $e=1\n"
                append d [state_meas $q $id $t $tb $r]
            }
            incr l
        }
        incr k
    }
    append d ".endc\n.end\n"
    return [dict create text $d pts $pts up $up]
}

#-----------------------------------------------------------------------
# state_meas: the readings after one input edge of a delay deck: the
#       supply sense node qs at the edge and just before the next, the input
#       sense node qi at the edge and at the end of its ramp (the input charge
#       over the edge, the kit's capacitance convention: the Miller charge
#       that flows after the ramp is not input capacitance), and the supply
#       current before the next edge (shared by char.tcl and charseq.tcl decks)
#   q    edge number (1, 2); id   grid point k_l
#   t    edge time in ns; tb  reading time with its unit (e.g. 9.99n)
#   r    0-100 % ramp time of the edge in ns
# result: ngspice .control meas lines
#-----------------------------------------------------------------------
namespace eval ::celab::char { variable cap_settle 0 }
proc ::celab::char::state_meas {q id t tb r} {
    variable cap_settle
    set te [format %.6gn [expr {$t + $r}]]
    # cap_settle 1: the old reading, to full settle (tests/lib.test shows the
    # kit calibration rejects it)
    if {$cap_settle} { set te $tb }
    return "meas tran qa${q}_$id find v(qs) at=${t}n\nmeas tran qb${q}_$id find v(qs) at=$tb\nmeas tran ga${q}_$id find v(qg) at=${t}n\nmeas tran gb${q}_$id find v(qg) at=$tb\nmeas tran ca${q}_$id find v(qi) at=${t}n\nmeas tran cb${q}_$id find v(qi) at=$te\nmeas tran s${q}_$id find i(Vdd) at=$tb\n"
}

#-----------------------------------------------------------------------
# sense_src: the supply sense of a delay deck: the cell's VSS (and substrate)
#       on node vss through a 0 V source Vss, and three charge integrators:
#       v(qs) = charge through Vdd, v(qg) = through Vss, v(qi) = through Vin,
#       in pC (gain 1e12 into 1 F, so the node voltage is far above
#       ngspice's vntol)
# result: deck text
#-----------------------------------------------------------------------
proc ::celab::char::sense_src {} {
    set d "Vss vss 0 0\n"
    foreach {n v} {qs Vdd qg Vss qi Vin} { append d "Fq$n 0 $n $v 1e12\nCq$n $n 0 1\nRq$n $n 0 1e15\n" }
    return "$d.ic v(qs)=0 v(qg)=0 v(qi)=0\n"
}

#-----------------------------------------------------------------------
# edge_energy: internal energy of one output edge, the kit's convention: the
#       mean of the charge delivered by VDD and the charge taken by VSS over
#       the edge, each less the static current over the window, times VDD,
#       less half the energy the load swing puts through the supplies
#       (C.VDD^2/2 per full swing). Measured on kit sg13g2_nand2_1 at typ,
#       [0][0]: fall 0.0024 pJ (kit Liberty 0.00235), rise 0.0021 (0.00167);
#       the VDD charge alone gave fall -0.00065 pJ (the input edge pushes
#       charge back into VDD through the PMOS gate)
#   qa qb ga gb   v(qs), v(qg) at the edge and at the window's end (pC)
#   s      i(Vdd) at the window's end (A); w  window (ns)
#   vdd    V; cl  load (pF); swing  the load's swing as a fraction of VDD
# result: pJ
#-----------------------------------------------------------------------
proc ::celab::char::edge_energy {qa qb ga gb s w vdd cl swing} {
    set st [expr {$s * $w * 1e3}]
    set qd [expr {-($qb - $qa) + $st}]
    set qg [expr {($gb - $ga) + $st}]
    return [expr {($qd + $qg) / 2.0 * $vdd - $cl * $vdd * $vdd * $swing / 2.0}]
}

#-----------------------------------------------------------------------
# fine: 1 while the fine settings are in force (bin/celab lib -fine, resim,
#       the convergence test): maximum step divided by T(char_fine_div),
#       reltol T(char_fine_reltol); 0: the table settings
#-----------------------------------------------------------------------
namespace eval ::celab::char { variable fine 0 }
proc ::celab::char::div {} {
    variable fine
    return [expr {$fine ? double([T char_fine_div]) : 1.0}]
}

#-----------------------------------------------------------------------
# step_src: the step control of a delay deck: ngspice's truncation-error
#       control (reltol, trtol) sets the step from each node's own curvature,
#       so it is small across the output edge being measured and large in
#       the settle time between edges, whatever the slew and load; the
#       integration method T(char_method)
# result: deck text (.options line)
#-----------------------------------------------------------------------
proc ::celab::char::step_src {} {
    variable fine
    set rt [expr {$fine ? [T char_fine_reltol] : [T char_reltol]}]
    return [format ".options method=%s reltol=%s trtol=%.6g chgtol=%s\n" [T char_method] $rt [T char_trtol] [T char_chgtol]]
}

#-----------------------------------------------------------------------
# settle: time after an input ramp before the next edge (and the reading of
#       the supply charge and static current): T(char_settle) plus
#       T(char_settle_load) at the largest load of the grid, in proportion
#       to the load (the slowest output settles in proportion to its load)
#   c      load (pF); loads  the grid's loads
# result: ns
#-----------------------------------------------------------------------
proc ::celab::char::settle {c loads} {
    return [expr {[T char_settle] + [T char_settle_load] * $c / double([lindex $loads end])}]
}

#-----------------------------------------------------------------------
# tran_line: the transient of one grid point: step and maximum step
#       T(char_tstep) / div
#   tstop  end of the run (ns)
# result: ngspice .control line
#-----------------------------------------------------------------------
proc ::celab::char::tran_line {tstop} {
    set s [expr {[T char_tstep] / [div]}]
    return [format "tran %.6gn %.6gn 0 %.6gn\n" $s $tstop $s]
}

#-----------------------------------------------------------------------
# leak_deck: DC supply current of every static input state
#   desc corner
# result: deck text; measurements l_<n> (supply current of state n,
#         states in the order of [vecs]) 
#-----------------------------------------------------------------------
proc ::celab::char::leak_deck {desc corner} {
    set vdd [dict get $corner vdd]
    set ins [dict get $desc inputs]
    set incs [list [dict get $desc netlist]]
    if {[dict get $desc kind] eq "phys" && [llength $ins]} {
        # an antenna diode's model: the kit's diodes.lib, read in place
        set incs [linsert $incs 0 [file join [::celab::main::pdk] libs.tech ngspice models diodes.lib]]
    }
    set d [::celab::sim::deck_head "celab leak [dict get $desc name] [dict get $corner name]" $corner $incs]
    set n 0
    foreach v [vecs [llength $ins]] {
        append d "Vdd_$n vdd_$n 0 $vdd\n"
        foreach i $ins x $v { append d "V${i}_$n [string tolower ${i}_$n] 0 [expr {$x * $vdd}]\n" }
        append d "X$n [join [nodes $desc $n vdd_$n] { }] [dict get $desc subckt]\n"
        foreach o [dict get $desc outputs] { append d "Cl_${o}_$n [string tolower ${o}_$n] 0 1f\n" }
        append d ".meas tran l_$n find i(Vdd_$n) at=0\n"
        incr n
    }
    if {[dict get $desc kind] eq "phys" && [llength $ins]} {
        # a physical cell with inputs (antenna diode): DC operating points
        # instead of a transient (the diode model's 0.7 us transit time made
        # the transient take over a million steps), and each input's
        # capacitance by small-signal AC at T(decap_f) on a VDD/2 bias, the
        # other inputs at 0; printed as name = value like .meas
        set f [T decap_f]
        foreach i $ins {
            append d "Vdd_c$i vdd_c$i 0 $vdd\n"
            foreach j $ins { if {$j ne $i} { append d "V${j}_c$i [string tolower ${j}_c$i] 0 0\n" } }
            append d "V${i}_c$i [string tolower ${i}_c$i] 0 DC [expr {$vdd / 2.0}] AC 1\n"
            append d "Xc$i [join [nodes $desc c$i vdd_c$i] { }] [dict get $desc subckt]\n"
        }
        append d ".control\nop\n"
        for {set k 0} {$k < $n} {incr k} { append d "let l_$k = i(Vdd_$k)\nprint l_$k\n" }
        append d "ac lin 1 $f $f\n"
        foreach i $ins {
            set li [string tolower $i]
            append d "let c_$li = abs(imag(i(V${i}_c$i)))/(2*pi*$f)\nprint c_$li\n"
        }
        append d ".endc\n.end\n"
        return $d
    }
    append d ".tran 10p 20p\n.end\n"
    return $d
}

#-----------------------------------------------------------------------
# run_jobs: run ngspice decks, njobs at a time (decks already run unchanged
#       are read again, not rerun)
#   jobs   list of {dir name text}
# result: list of measurement dicts (lower-case name -> number), job order;
#         error naming the log when ngspice failed
#-----------------------------------------------------------------------
proc ::celab::char::run_jobs {jobs} {
    variable pool
    set init [file join [::celab::main::pdk] libs.tech ngspice .spiceinit]
    set ::env(PDK) [T pdk]
    # a deck whose text is unchanged, whose ngspice run ended (marker
    # <name>.done, written only when ngspice exits 0) and whose included
    # netlists are older than that marker is not run again: an interrupted
    # regeneration goes on where it stopped (the results are the same file
    # either way). The deck names the extracted netlist by path only, so a
    # cell extracted again (a new layout) must run again
    set todo {}
    set k 0
    foreach j $jobs {
        lassign $j dir name text
        file mkdir $dir
        set sp [file join $dir $name.sp]; set done [file join $dir $name.done]
        set same 0
        if {[file exists $sp] && [file exists $done] && [file exists [file join $dir $name.log]]} {
            set f [open $sp]; set same [expr {[read $f] eq $text}]; close $f
            foreach {- inc} [regexp -all -inline -line {^\.include\s+(\S+)} $text] {
                if {![file exists $inc] || [file mtime $inc] >= [file mtime $done]} { set same 0 }
            }
        }
        if {!$same} {
            file delete -force $done
            file copy -force $init [file join $dir .spiceinit]
            set f [open $sp w]; puts -nonewline $f $text; close $f
            lappend todo $k
        }
        incr k
    }
    # one thread per ngspice: the pool is the parallelism
    set ::env(OMP_NUM_THREADS) 1
    array unset pool
    set pool(queue) $todo
    set pool(running) 0
    set pool(jobs) $jobs
    while {[llength $pool(queue)] || $pool(running)} {
        while {$pool(running) < [njobs] && [llength $pool(queue)]} {
            set k [lindex $pool(queue) 0]; set pool(queue) [lrange $pool(queue) 1 end]
            lassign [lindex $jobs $k] dir name
            # sh stays the child and writes "done" to the pipe when ngspice ends, so
            # the pipe's EOF (and the close that reaps it) comes at the job's end: with
            # "exec ngspice > log" the EOF came at once and close waited for the jobs in
            # start order, holding finished jobs' slots (seen: 2 of 4 slots on zombies)
            set cmd "cd '$dir' && ngspice -b '$name.sp' > '$name.log' 2>&1 && touch '$name.done'; echo done"
            set ch [open |[list sh -c $cmd] r]
            fconfigure $ch -blocking 0
            fileevent $ch readable [list ::celab::char::job_done $ch]
            incr pool(running)
        }
        vwait ::celab::char::pool(running)
    }
    set res {}
    foreach j $jobs {
        lassign $j dir name
        set f [open [file join $dir $name.log]]; set out [read $f]; close $f
        set m [dict create]
        foreach {- n v} [regexp -all -inline -line {^(\w+)\s+=\s+([-+0-9.eE]+)} $out] {
            dict set m [string tolower $n] $v
        }
        if {![dict size $m]} {
            error "ngspice gave no results for [file join $dir $name.sp] (see $name.log)"
        }
        lappend res $m
    }
    return $res
}
#-----------------------------------------------------------------------
# njobs: ngspice processes at once: CELAB_CHAR_JOBS if set (the convergence
#       test sets the core count), else T(char_jobs)
# result: integer
#-----------------------------------------------------------------------
proc ::celab::char::njobs {} {
    if {[info exists ::env(CELAB_CHAR_JOBS)] && [string is integer -strict $::env(CELAB_CHAR_JOBS)]} { return $::env(CELAB_CHAR_JOBS) }
    return [T char_jobs]
}
proc ::celab::char::job_done {ch} {
    variable pool
    read $ch
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        catch {close $ch}
        incr pool(running) -1
    }
}

#-----------------------------------------------------------------------
# plan: the ngspice jobs that characterise one cell at one corner
#   desc cornername dir
# result: list of jobs {dir name text tag} (tag: leak | arc <n>)
#-----------------------------------------------------------------------
proc ::celab::char::plan {desc cn dir {slews ""} {loads ""}} {
    set c [corner $cn]
    set g [grid]
    if {$slews eq ""} { set slews [dict get $g slew] }
    if {$loads eq ""} { set loads [lmap x [dict get $g load] {expr {$x * [dict get $desc drive]}}] }
    if {[dict get $desc kind] eq "seq"} { return [seq_plan $desc $c $dir $slews $loads] }
    set jobs [list [list $dir leak [leak_deck $desc $c] leak]]
    if {[dict get $desc kind] eq "comb"} {
        set n 0
        foreach a [arcs $desc] {
            set vi 0
            foreach v [dict get $a vecs] {
                set dk [arc_deck $desc $a $c $v $slews $loads]
                lappend jobs [list $dir arc${n}_[dict get $a from]_[dict get $a to]_$vi [dict get $dk text] [list arc $n $vi $slews $loads $dk]]
                incr vi
            }
            incr n
        }
    }
    return $jobs
}

#-----------------------------------------------------------------------
# assemble: the characterisation result of one cell at one corner
#   desc cn jobs results   plan output and run_jobs results (same order)
# result: dict name kind sites area footprint corner vdd inputs outputs
#         function {out expr} leak {when pW ...} leak_avg pins {pin {rise fall}}
#         arcs {{from to sense slews loads cell_rise cell_fall
#                rise_transition fall_transition rise_power fall_power} ...}
#-----------------------------------------------------------------------
proc ::celab::char::assemble {desc cn jobs results} {
    if {[dict get $desc kind] eq "seq"} { return [seq_assemble $desc $cn $jobs $results] }
    set c [corner $cn]; set vdd [dict get $c vdd]
    set ins [dict get $desc inputs]; set outs [dict get $desc outputs]
    set r [dict create name [dict get $desc name] kind [dict get $desc kind] sites [dict get $desc sites] \
               area [dict get $desc area] footprint [dict get $desc footprint] corner $cn vdd $vdd \
               inputs $ins outputs $outs function {} leak {} leak_avg 0 pins {} arcs {}]
    if {[dict get $desc kind] eq "comb"} {
        foreach o $outs {
            set oi [lsearch -exact $outs $o]
            set col [dict create]
            dict for {v ov} [dict get $desc truth] { dict set col $v [lindex $ov $oi] }
            dict set r function $o [sop $ins $col]
        }
    }
    set arcl [arcs $desc]
    set capr [dict create]; set tabs [dict create]; set meta [dict create]; set conds [dict create]
    foreach j $jobs m $results {
        set tag [lindex $j 3]
        if {$tag eq "leak"} {
            set lk {}; set n 0
            foreach v [vecs [llength $ins]] {
                if {![dict exists $m l_$n]} { error "[dict get $desc name] $cn: no leakage of state $n" }
                set p [expr {-[dict get $m l_$n] * $vdd * 1e12 + 0.0}]   ;# + 0.0: no "-0" for a cell that draws nothing from VDD
                lappend lk [when $ins $v] $p
                incr n
            }
            dict set r leak $lk
            set vals [dict values $lk]
            dict set r leak_avg [expr {[tcl::mathop::+ {*}$vals] / double([llength $vals])}]
            if {[dict get $desc kind] eq "phys"} {
                foreach i $ins {
                    set li [string tolower $i]
                    if {![dict exists $m c_$li]} { error "[dict get $desc name] $cn: no input capacitance of $i" }
                    set cc [expr {[dict get $m c_$li] * 1e12}]
                    dict lappend capr $i rise $cc fall $cc
                }
            }
            continue
        }
        lassign $tag - n vi slews loads dk
        set a [lindex $arcl $n]
        if {![dict exists $tabs $n]} {
            set tab [dict create]
            foreach q {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                dict set tab $q [lrepeat [llength $slews] [lrepeat [llength $loads] ""]]
            }
            dict set tabs $n $tab
        }
        set tab [dict get $tabs $n]
        set vtab [dict create]
        set up [dict get $dk up]
        for {set k 0} {$k < [llength $slews]} {incr k} {
            for {set l 0} {$l < [llength $loads]} {incr l} {
                set id ${k}_$l
                set cl [lindex $loads $l]
                set pt [dict get $dk pts $k,$l]
                foreach q {1 2} w [list [expr {[dict get $pt t2] - [dict get $pt t1]}] [expr {[dict get $pt tstop] - [dict get $pt t2]}]] {
                    foreach x {d t qa qb ga gb ca cb s} {
                        if {![dict exists $m ${x}${q}_$id]} {
                            error "[dict get $desc name] $cn [dict get $a from]->[dict get $a to]: measurement ${x}${q}_$id failed (slew [lindex $slews $k], load $cl; see [lindex $j 0]/[lindex $j 1].log)"
                        }
                        set $x [dict get $m ${x}${q}_$id]
                    }
                    set orise [expr {($q == 1) == ($up == 1)}]
                    # internal energy of the edge, pJ
                    set e [edge_energy $qa $qb $ga $gb $s [expr {$w - 0.01}] $vdd $cl 1]
                    set dir [expr {$orise ? "rise" : "fall"}]
                    foreach {key val} [list cell_$dir [expr {$d * 1e9}] ${dir}_transition [expr {$t * 1e9}] ${dir}_power $e] {
                        set old [lindex [dict get $tab $key] $k $l]
                        # non_unate: the worse of the two side states
                        if {$old eq "" || $val > $old} {
                            set tt [dict get $tab $key]; lset tt $k $l $val; dict set tab $key $tt
                        }
                        # this side state's own table (the 'when' group)
                        if {![dict exists $vtab $key]} { dict set vtab $key [lrepeat [llength $slews] [lrepeat [llength $loads] ""]] }
                        set tt [dict get $vtab $key]; lset tt $k $l $val; dict set vtab $key $tt
                    }
                    # input capacitance at the kit's reference point (slew
                    # meas_slew, load meas_load x drive: grid point [3][3])
                    if {abs([lindex $slews $k] - [T meas_slew]) < 1e-9 && abs($cl - [T meas_load] * [dict get $desc drive]) < 1e-9} {
                        set cin [expr {($q == 1 ? -1 : 1) * ($cb - $ca) / $vdd}]
                        dict lappend capr [dict get $a from] [expr {$q == 1 ? "rise" : "fall"}] $cin
                    }
                }
            }
        }
        dict set tabs $n $tab
        dict set meta $n [list $a $slews $loads]
        set v [lindex [dict get $a vecs] $vi]
        set side [lmap i $ins x $v { expr {$i eq [dict get $a from] ? [continue] : [list $i $x]} }]
        dict lappend conds $n [dict merge [dict create when [join [lmap p $side {expr {[lindex $p 1] ? [lindex $p 0] : "![lindex $p 0]"}}] &] \
                                              sdf [join [lmap p $side {string cat [lindex $p 0] " == 1'b" [lindex $p 1]}] { && }] \
                                              sense [expr {$up ? "positive_unate" : "negative_unate"}]] $vtab]
    }
    foreach n [lsort -integer [dict keys $tabs]] {
        lassign [dict get $meta $n] a slews loads
        # non_unate arcs (xnor, mux select): one group per side state with
        # its 'when' (kit style), then the worst of them without condition
        set cl [expr {[dict get $a sense] eq "non_unate" ? [dict get $conds $n] : {}}]
        dict lappend r arcs [dict merge [dict create from [dict get $a from] to [dict get $a to] \
                                           sense [dict get $a sense] slews $slews loads $loads conds $cl] [dict get $tabs $n]]
    }
    set r [cut_negative $r $cn]
    foreach i $ins {
        if {![dict exists $capr $i]} { dict set r pins $i {rise 0 fall 0}; continue }
        set rr {}; set ff {}
        foreach {e v} [dict get $capr $i] { if {$e eq "rise"} { lappend rr $v } else { lappend ff $v } }
        # the mean over the side states (the kit's capacitance lies inside its
        # capacitance_range over the states, near the middle)
        dict set r pins $i [dict create rise [expr {[tcl::mathop::+ {*}$rr] / double([llength $rr])}] fall [expr {[tcl::mathop::+ {*}$ff] / double([llength $ff])}]]
    }
    return $r
}

#-----------------------------------------------------------------------
# cut_negative: an input slew at which a combinational arc's output crosses
#       50 % before its input does (a negative delay: seen at
#       fast_1p65V_m40C, 2.5 ns input ramp, 1 fF, on the NAND-type cells,
#       -0.005 to -0.024 ns) is outside what the 50 % delay model describes:
#       every table of every arc from that input stops at the slew below
#       and the pin's max_transition is that slew (as a clock slew a flop
#       cannot follow, charseq.tcl). A negative delay at or below the
#       reference slew (grid row 3) is an error, never cut
#   r    result dict (assemble); cn  corner (for the message)
# result: r, arcs cut, maxtran {pin slew}
#-----------------------------------------------------------------------
proc ::celab::char::cut_negative {r cn} {
    set failk [dict create]
    foreach a [dict get $r arcs] {
        set from [dict get $a from]
        foreach g [concat [list $a] [cond_groups $a]] {
            foreach q {cell_rise cell_fall} {
                if {![dict exists $g $q]} continue
                set k 0
                foreach row [dict get $g $q] {
                    if {[llength [lmap v $row {expr {$v ne "" && $v < 0 ? $v : [continue]}}]]} {
                        if {$k <= 3} { error "[dict get $r name] $cn $from->[dict get $a to]: negative $q at input slew [lindex [dict get $a slews] $k] ($k), at or below the reference point" }
                        if {![dict exists $failk $from] || $k < [dict get $failk $from]} { dict set failk $from $k }
                        break
                    }
                    incr k
                }
            }
        }
    }
    dict set r maxtran {}
    if {![dict size $failk]} { return $r }
    set arcs {}
    foreach a [dict get $r arcs] {
        set from [dict get $a from]
        if {[dict exists $failk $from]} {
            set fk [dict get $failk $from]
            set qs {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
            foreach q $qs { if {[dict exists $a $q]} { dict set a $q [lrange [dict get $a $q] 0 $fk-1] } }
            set cl {}
            foreach g [cond_groups $a] {
                foreach q $qs { if {[dict exists $g $q]} { dict set g $q [lrange [dict get $g $q] 0 $fk-1] } }
                lappend cl $g
            }
            if {[dict exists $a conds]} { dict set a conds $cl }
            dict set a slews [lrange [dict get $a slews] 0 $fk-1]
        }
        lappend arcs $a
    }
    dict set r arcs $arcs
    dict for {p fk} $failk {
        set sl [lindex [dict get [grid] slew] $fk-1]
        dict set r maxtran $p $sl
        puts "lib: [dict get $r name] $cn: $p max_transition $sl: negative delay from input slew [lindex [dict get [grid] slew] $fk] ns (the output crosses 50 % before the input)"
    }
    return $r
}

#-----------------------------------------------------------------------
# characterise: characterise cells at corners, T(char_jobs) ngspice at a time
#   descs     list of cell descriptions
#   cns       corner names
#   base      run folder (a subfolder per corner and cell)
# result: dict corner -> cell -> result (assemble); each result is also
#         saved as <base>/<corner>/<cell>.dict
#-----------------------------------------------------------------------
proc ::celab::char::characterise {descs cns base} {
    set all {}; set owner {}
    # the long decks first (setup/hold bisections, then the stateful cells'
    # arcs): the pool's last jobs are then the short ones
    foreach rank {cons seq other} {
        foreach cn $cns {
            foreach d $descs {
                if {[dict get $d kind] eq "seq" && [seq_spec [dict get $d name]] eq ""} { continue }
                set dir [file join $base $cn [dict get $d name]]
                foreach j [plan $d $cn $dir] {
                    set tg [lindex $j 3 0]
                    if {($rank eq "other" && $tg in {cons seq}) || ($rank ne "other" && $tg ne $rank)} continue
                    lappend all $j; lappend owner [list $cn [dict get $d name]]
                }
            }
        }
    }
    set res [run_jobs $all]
    set out [dict create]
    foreach cn $cns {
        foreach d $descs {
            if {[dict get $d kind] eq "seq" && [seq_spec [dict get $d name]] eq ""} { continue }
            set key [list $cn [dict get $d name]]
            set idx [lsearch -all -exact $owner $key]
            set x [assemble $d $cn [lmap i $idx {lindex $all $i}] [lmap i $idx {lindex $res $i}]]
            dict set out $cn [dict get $d name] $x
            set f [open [file join $base $cn [dict get $d name].dict] w]; puts $f $x; close $f
        }
    }
    return $out
}

#-----------------------------------------------------------------------
# num: fixed number formatting of every Liberty and report value
# result: text (%.6g)
#-----------------------------------------------------------------------
proc ::celab::char::num {v} { return [format %.6g $v] }

#-----------------------------------------------------------------------
# lib_table: one Liberty table group
#   ind    indentation
#   name template slews loads values
# result: text
#-----------------------------------------------------------------------
proc ::celab::char::lib_table {ind name template slews loads values} {
    set t "$ind$name ($template) \{\n"
    append t "$ind  index_1 (\"[join [lmap v $slews {num $v}] {, }]\");\n"
    append t "$ind  index_2 (\"[join [lmap v $loads {num $v}] {, }]\");\n"
    append t "$ind  values ( \\\n"
    set rows [lmap row $values {string cat "$ind    \"" [join [lmap v $row {num $v}] {, }] "\""}]
    append t [join $rows ", \\\n"] " \\\n$ind  );\n$ind\}\n"
    return $t
}

#-----------------------------------------------------------------------
# lib_cell: the Liberty cell group of one characterised cell
#   r      result dict (assemble)
# result: text
#-----------------------------------------------------------------------
proc ::celab::char::lib_cell {r} {
    if {[dict get $r kind] eq "seq"} { return [lib_cell_seq $r] }
    set t "  cell ([dict get $r name]) \{\n"
    append t "    area : [num [dict get $r area]];\n"
    append t "    cell_footprint : \"[dict get $r footprint]\";\n"
    append t "    cell_leakage_power : [num [dict get $r leak_avg]];\n"
    if {[dict get $r kind] eq "phys"} {
        if {[string match *decap* [dict get $r name]]} { append t "    dont_touch : true;\n    dont_use : true;\n    is_decap_cell : true;\n" }
        if {[string match *tap* [dict get $r name]]} { append t "    dont_touch : true;\n    dont_use : true;\n" }
        if {[string match *antenna* [dict get $r name]]} { append t "    dont_touch : true;\n    dont_use : true;\n" }
        if {[llength [dict get $r inputs]]} {
            # an antenna diode: leakage per input state and the input pins
            foreach {w v} [dict get $r leak] {
                append t "    leakage_power () \{\n      value : [num $v];\n      when : \"$w\";\n    \}\n"
            }
            foreach i [dict get $r inputs] {
                set cr [dict get $r pins $i rise]; set cf [dict get $r pins $i fall]
                append t "    pin ($i) \{\n      direction : \"input\";\n"
                append t "      capacitance : [num [expr {($cr + $cf) / 2.0}]];\n"
                append t "      rise_capacitance : [num $cr];\n      fall_capacitance : [num $cf];\n    \}\n"
            }
        }
        append t "  \}\n"
        return $t
    }
    append t [dont_use_attr [dict get $r name]]
    foreach {w v} [dict get $r leak] {
        append t "    leakage_power () \{\n      value : [num $v];\n      when : \"$w\";\n    \}\n"
    }
    set maxc [num [expr {[lindex [dict get [lindex [dict get $r arcs] 0] loads] end]}]]
    foreach o [dict get $r outputs] {
        append t "    pin ($o) \{\n      direction : \"output\";\n"
        append t "      function : \"[dict get $r function $o]\";\n"
        append t "      min_capacitance : [num [lindex [dict get [lindex [dict get $r arcs] 0] loads] 0]];\n"
        append t "      max_capacitance : $maxc;\n"
        foreach a [dict get $r arcs] {
            if {[dict get $a to] ne $o} continue
            foreach g [concat [cond_groups $a] [list [dict merge $a {when "" sdf ""}]]] {
                append t "      timing () \{\n        related_pin : \"[dict get $a from]\";\n"
                if {[dict get $g sdf] ne ""} { append t "        sdf_cond : \"[dict get $g sdf]\";\n" }
                append t "        timing_sense : [dict get $g sense];\n        timing_type : combinational;\n"
                if {[dict get $g when] ne ""} { append t "        when : \"[dict get $g when]\";\n" }
                foreach q {cell_rise rise_transition cell_fall fall_transition} {
                    if {![dict exists $g $q]} continue
                    append t [lib_table "        " $q TIMING_DELAY_7x7ds1 [dict get $a slews] [dict get $a loads] [dict get $g $q]]
                }
                append t "      \}\n"
            }
        }
        foreach a [dict get $r arcs] {
            if {[dict get $a to] ne $o} continue
            foreach g [concat [cond_groups $a] [list [dict merge $a {when "" sdf ""}]]] {
                append t "      internal_power () \{\n        related_pin : \"[dict get $a from]\";\n"
                if {[dict get $g when] ne ""} { append t "        when : \"[dict get $g when]\";\n" }
                foreach q {rise_power fall_power} {
                    if {![dict exists $g $q]} continue
                    append t [lib_table "        " $q POWER_7x7ds1 [dict get $a slews] [dict get $a loads] [dict get $g $q]]
                }
                append t "      \}\n"
            }
        }
        append t "    \}\n"
    }
    set maxt [num [lindex [dict get [grid] slew] end]]
    foreach i [dict get $r inputs] {
        set cr [dict get $r pins $i rise]; set cf [dict get $r pins $i fall]
        set mt [expr {[dict exists $r maxtran] && [dict exists [dict get $r maxtran] $i] ? [num [dict get $r maxtran $i]] : $maxt}]
        append t "    pin ($i) \{\n      direction : \"input\";\n      max_transition : $mt;\n"
        append t "      capacitance : [num [expr {($cr + $cf) / 2.0}]];\n"
        append t "      rise_capacitance : [num $cr];\n      fall_capacitance : [num $cf];\n    \}\n"
    }
    append t "  \}\n"
    return $t
}

#-----------------------------------------------------------------------
# cond_groups: the 'when' groups of an arc (assemble: conds), each with only
#       the tables its side state gives (an xnor side state is unate: one
#       output direction per input direction, both measured)
#   a    arc dict
# result: list of dicts when sdf sense <tables>
#-----------------------------------------------------------------------
proc ::celab::char::cond_groups {a} {
    if {![dict exists $a conds]} { return {} }
    return [dict get $a conds]
}

#-----------------------------------------------------------------------
# is_dont_use: must synthesis never pick this cell (the dont_use table, by
#       family: the name without its _<drive> suffix; a family not in the
#       table is dont_use)
#   cell   cell name
# result: 1 | 0
#-----------------------------------------------------------------------
proc ::celab::char::is_dont_use {cell} {
    variable dont_use
    regsub {_[0-9]+$} $cell "" fam
    if {![dict exists $dont_use $fam]} { return 1 }
    return [expr {[dict get $dont_use $fam] ne ""}]
}

#-----------------------------------------------------------------------
# dont_use_attr: the dont_use line of a logic cell (is_dont_use)
#   cell   cell name
# result: Liberty text ("" for a cell synthesis may use)
#-----------------------------------------------------------------------
proc ::celab::char::dont_use_attr {cell} {
    return [expr {[is_dont_use $cell] ? "    dont_use : true;\n" : ""}]
}

#-----------------------------------------------------------------------
# lib_text: a whole Liberty library (header in the kit's style)
#   cn       corner name
#   results  list of result dicts (assemble), in cell order
# result: text
#-----------------------------------------------------------------------
proc ::celab::char::lib_text {cn results} {
    set c [corner $cn]
    set g [grid]
    set s [join [lmap v [dict get $g slew] {num $v}] {, }]
    set l [join [lmap v [dict get $g load] {num $v}] {, }]
    set k [join [lmap v [dict get $g cons] {num $v}] {, }]
    set name celab13_$cn
    set t "/* celab13 lab cells, $cn: written by bin/celab lib (tcl/celab/char.tcl) from\n"
    append t "   ngspice runs on the Magic extraction with parasitic C; do not edit. */\n\n"
    append t "library ($name) \{\n"
    append t "  comment : \"celab13 lab cells for IHP SG13G2, characterised with ngspice\";\n"
    append t "  delay_model : table_lookup;\n  capacitive_load_unit (1,pf);\n  current_unit : \"1uA\";\n"
    append t "  leakage_power_unit : \"1pW\";\n  pulling_resistance_unit : \"1kohm\";\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n"
    append t "  default_cell_leakage_power : 0;\n  default_fanout_load : 1;\n  default_inout_pin_cap : 0.006;\n"
    append t "  default_input_pin_cap : 0.006;\n  default_leakage_power_density : 0;\n  default_max_transition : [num [lindex [dict get $g slew] end]];\n"
    append t "  default_output_pin_cap : 0;\n  in_place_swap_mode : match_footprint;\n"
    foreach x {input_threshold_pct_fall input_threshold_pct_rise output_threshold_pct_fall output_threshold_pct_rise} {
        append t "  $x : 50;\n"
    }
    append t "  nom_process : 1;\n  nom_temperature : [num [dict get $c temp]];\n  nom_voltage : [num [dict get $c vdd]];\n"
    append t "  slew_derate_from_library : 1;\n"
    foreach e {fall rise} {
        append t "  slew_lower_threshold_pct_$e : [num [expr {100 * [T meas_slew_lo]}]];\n"
    }
    foreach e {fall rise} {
        append t "  slew_upper_threshold_pct_$e : [num [expr {100 * [T meas_slew_hi]}]];\n"
    }
    append t "  operating_conditions ($name) \{\n    process : 1;\n    temperature : [num [dict get $c temp]];\n    voltage : [num [dict get $c vdd]];\n  \}\n"
    append t "  default_operating_conditions : $name;\n"
    append t "  lu_table_template (CONSTRAINT_4x4) \{\n    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n    index_1 (\"$k\");\n    index_2 (\"$k\");\n  \}\n"
    append t "  power_lut_template (POWER_7x7ds1) \{\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n    index_1 (\"$s\");\n    index_2 (\"$l\");\n  \}\n"
    append t "  lu_table_template (TIMING_DELAY_7x7ds1) \{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n    index_1 (\"$s\");\n    index_2 (\"$l\");\n  \}\n"
    foreach r $results { append t [lib_cell $r] }
    append t "\}\n"
    return $t
}

#-----------------------------------------------------------------------
# lab_cells: the lab cells to characterise: every cell with a built GDS and
#       LVS clean in both engines (build/result/<cell>.lvs)
# result: dict ok {cells} skipped {cell reason ...}
#-----------------------------------------------------------------------
proc ::celab::char::lab_cells {{want {}}} {
    set ok {}; set skip {}
    foreach c [expr {[llength $want] ? $want : [::celab::main::cells]}] {
        set l [::celab::main::read_result $c lvs]
        set gds [file join [root] build gds $c.gds]
        if {![file exists $gds]} { lappend skip $c "not built"; continue }
        if {[string match *tap* $c] && [file exists [file join [root] cells $c $c.cdl]]} { lappend ok $c; continue }
        if {$l eq "-" || ![string match "*klayout=match netgen=match*" $l]} { lappend skip $c "LVS not clean ($l)"; continue }
        lappend ok $c
    }
    return [dict create ok $ok skipped $skip]
}

#-----------------------------------------------------------------------
# view_cells: the cells of the committed Liberty view (views/, typ corner)
# result: list of cell names, in the file's order
#-----------------------------------------------------------------------
proc ::celab::char::view_cells {} {
    set f [open [file join [root] views celab13_[lindex $::celab::char::corners 0].lib]]
    set t [read $f]; close $f
    set cells [lmap {- c} [regexp -all -inline {cell \((\w+)\)} $t] {set c}]
    # the 3.3 V cells (T(hv_cells)) are in their own corners' view
    set hv [file join [root] views celab13_[lindex $::celab::char::hv_corners 0].lib]
    if {[file exists $hv]} {
        set f [open $hv]; set t [read $f]; close $f
        lappend cells {*}[lmap {- c} [regexp -all -inline {cell \((\w+)\)} $t] {set c}]
    }
    return $cells
}

#-----------------------------------------------------------------------
# regen: the Liberty of every corner regenerated from this tree once for
#       every check that compares with it (tests/views.test, the libdelay
#       rows of tests/damage.test): build/views_regen/celab13_<corner>.lib
#       and lib.log. Made again when the cells differ or any input (sources,
#       cells/, build/gds, build/ext) is newer than its stamp; a lock file
#       keeps two callers from making it at once
#   cells   the cells to characterise (view_cells)
# result: the folder; an error when `celab lib` fails
#-----------------------------------------------------------------------
proc ::celab::char::regen {cells} {
    if {![llength $cells]} { error "regen: no cells to characterise" }
    set r [root]
    set dir [file join $r build views_regen]
    set lock $dir.lock
    file mkdir [file dirname $dir]
    for {set t 0} {[catch {close [open $lock {WRONLY CREAT EXCL}]}]} {incr t} {
        if {$t > 3600} { error "regen: $lock held for an hour (remove it if no run is making the views)" }
        after 1000
    }
    set st [catch {
        if {![regen_fresh $dir $cells]} {
            file delete -force $dir
            file mkdir $dir
            exec [info nameofexecutable] [file join $r bin celab] lib -out $dir {*}$cells > [file join $dir lib.log] 2>@1
            set f [open [file join $dir stamp] w]; puts $f [lsort $cells]; close $f
        }
    } err opt]
    file delete -force $lock
    if {$st} { return -options $opt $err }
    return $dir
}
proc ::celab::char::regen_fresh {dir cells} {
    set r [root]
    set stamp [file join $dir stamp]
    if {![file exists $stamp]} { return 0 }
    set f [open $stamp]; set had [string trim [read $f]]; close $f
    if {$had ne [lsort $cells]} { return 0 }
    set t [file mtime $stamp]
    set ins [concat [glob -nocomplain [file join $r tcl celab *.tcl]] [list [file join $r tech celab.tcl]] \
                 [glob -nocomplain [file join $r cells * *]] [glob -nocomplain [file join $r cells * bench *]] \
                 [glob -nocomplain [file join $r build gds *.gds]] [glob -nocomplain [file join $r build ext * *]]]
    foreach p $ins { if {[file mtime $p] > $t} { return 0 } }
    return 1
}
proc ::celab::cmd::views-regen {args} {
    set d [::celab::char::regen [::celab::char::view_cells]]
    puts "views regenerated in $d"
    return 0
}

#-----------------------------------------------------------------------
# cmd::lib: bin/celab lib ?-out DIR? ?CELL ...?
# result: 0; writes DIR/celab13_<corner>.lib (default views/) and prints the
#         time taken and the cells left out with the reason
#-----------------------------------------------------------------------
proc ::celab::cmd::lib {args} {
    variable ::celab::char::corners
    variable ::celab::char::hv_corners
    set out [file join [::celab::char::root] views]
    set cns [concat $corners $hv_corners]
    while {[string match -* [lindex $args 0]]} {
        switch -- [lindex $args 0] {
            -out { set out [file normalize [lindex $args 1]] }
            -corners { set cns [lindex $args 1] }
            -fine { set ::celab::char::fine 1; set args [lrange $args 1 end]; continue }
            default { error "usage: celab lib ?-out DIR? ?-corners LIST? ?-fine? ?CELL ...?" }
        }
        set args [lrange $args 2 end]
    }
    set t0 [clock milliseconds]
    # a cell that cannot be characterised stops the run before anything is
    # written: a library never loses a cell silently
    set sel [::celab::char::lab_cells $args]
    set why [dict get $sel skipped]
    set descs {}
    foreach c [dict get $sel ok] {
        set d [::celab::char::lab_desc $c]
        if {[dict get $d kind] eq "seq" && [::celab::char::seq_spec $c] eq ""} { lappend why $c "stateful cell without a seqspec (tcl/celab/charseq.tcl)"; continue }
        lappend descs $d
    }
    if {[llength $why]} {
        foreach {c w} $why { puts "lib: $c cannot be characterised: $w" }
        error "lib: [join [dict keys $why] {, }] cannot be characterised; nothing written (make views builds and runs LVS first)"
    }
    # work folder: build/char for views/, else <out>/char (runs never share decks)
    set base [file join [::celab::char::root] build char]
    if {$out ne [file join [::celab::char::root] views]} { set base [file join $out char] }
    # a 3.3 V cell only at the 3.3 V corners, a 1.2 V cell only at the 1.2 V
    # ones; a corner left without cells writes no Liberty
    set hvd [lmap d $descs {expr {[::celab::sim::hv [dict get $d name]] ? $d : [continue]}}]
    set lvd [lmap d $descs {expr {[::celab::sim::hv [dict get $d name]] ? [continue] : $d}}]
    set hcn [lmap cn $cns {expr {[::celab::char::corner_hv $cn] ? $cn : [continue]}}]
    set lcn [lmap cn $cns {expr {[::celab::char::corner_hv $cn] ? [continue] : $cn}}]
    set res [dict create]
    foreach {ds cs} [list $lvd $lcn $hvd $hcn] {
        if {[llength $ds] && [llength $cs]} { set res [dict merge $res [::celab::char::characterise $ds $cs $base]] }
    }
    file mkdir $out
    set ncorners 0
    foreach cn $cns {
        if {![dict exists $res $cn]} continue
        incr ncorners
        set rl [lmap d $descs {expr {[dict exists $res $cn [dict get $d name]] ? [dict get $res $cn [dict get $d name]] : [continue]}}]
        set p [file join $out celab13_$cn.lib]
        set f [open $p w]; puts -nonewline $f [::celab::char::lib_text $cn $rl]; close $f
        puts "wrote $p"
    }
    puts [format "lib: %d cells x %d corners in %.1f s" [llength $descs] $ncorners \
              [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return 0
}

#-----------------------------------------------------------------------
# resim_point: the off-grid point of the re-simulation check: halfway
#       between slew index 3 and 4 and between load index 2 and 3 (x drive)
#   drive   drive strength of the cell
# result: {slew load}
#-----------------------------------------------------------------------
proc ::celab::char::resim_point {drive} {
    set g [grid]
    set s [expr {([lindex [dict get $g slew] 3] + [lindex [dict get $g slew] 4]) / 2.0}]
    set c [expr {([lindex [dict get $g load] 2] + [lindex [dict get $g load] 3]) / 2.0 * $drive}]
    return [list $s $c]
}

#-----------------------------------------------------------------------
# cmd::resim: bin/celab resim ?-lib DIR? ?-corner C? ?CELL ...?
#       for the first timing arc of every cell of DIR/celab13_<C>.lib (default
#       views/, typ), a fresh ngspice run at an off-grid slew and load against
#       the bilinear value of cell_rise and cell_fall from the Liberty tables
# result: 0 when every error is within T(char_resim_tol), else 1; prints
#         "RESIM <cell> <from>-><to> <q> sim <ns> table <ns> err <%>" lines and
#         "RESIM worst <%> pass|fail"
#-----------------------------------------------------------------------
proc ::celab::cmd::resim {args} {
    set dir [file join [::celab::char::root] views]; set cn typ_1p20V_25C
    while {[string match -* [lindex $args 0]]} {
        switch -- [lindex $args 0] {
            -lib { set dir [lindex $args 1] }
            -corner { set cn [lindex $args 1] }
            default { error "usage: celab resim ?-lib DIR? ?-corner C? ?CELL ...?" }
        }
        set args [lrange $args 2 end]
    }
    set p [file join $dir celab13_$cn.lib]
    set f [open $p]; set text [read $f]; close $f
    # the fresh runs use the fine settings, not the table's
    set ::celab::char::fine 1
    set cells [expr {[llength $args] ? $args : [lmap {- c} [regexp -all -inline {cell \((\w+)\)} $text] {set c}]}]
    set c [::celab::char::corner $cn]
    set jobs {}; set todo {}
    foreach cell $cells {
        set lc [::celab::char::lib_cell_parse $text $cell]
        if {![llength [dict get $lc arcs]]} continue
        set d [::celab::char::lab_desc $cell]
        lassign [::celab::char::resim_point [dict get $d drive]] s cl
        # a table that stops below the point's slew (a clock's max_transition,
        # celab_mtrng_1): halfway between its last two slews
        set sl [lindex [dict values [dict get [lindex [dict get $lc arcs] 0] tables]] 0 0]
        if {$s > [lindex $sl end]} { set s [expr {([lindex $sl end-1] + [lindex $sl end]) / 2.0}] }
        set rd [file join [::celab::char::root] build resim $cn $cell]
        set mine {}
        if {[dict get $d kind] eq "seq"} {
            # stateful cell: the seqspec's first arc to the first output (the
            # first timing group the Liberty writes), every deck of it
            set sa [dict get [::celab::char::seq_spec $cell] arcs]
            set ai [lsearch -exact -index 3 $sa [lindex [dict get $d outputs] 0]]
            set a [lindex $sa $ai]
            foreach j [::celab::char::seq_plan $d $c $rd [list $s] [list $cl] $ai 0 0] {
                lappend mine [llength $jobs]
                lappend jobs $j
            }
        } else {
            set a [lindex [::celab::char::arcs $d] 0]
            set vi 0
            foreach v [dict get $a vecs] {
                set dk [::celab::char::arc_deck $d $a $c $v [list $s] [list $cl]]
                lappend mine [llength $jobs]
                lappend jobs [list $rd arc0_$vi [dict get $dk text] [list arc 0 $vi [list $s] [list $cl] $dk]]
                incr vi
            }
        }
        lappend todo [list $cell $d $a $lc $s $cl $mine]
    }
    set res [::celab::char::run_jobs $jobs]
    set worst 0; set st 0
    foreach t $todo {
        lassign $t cell d a lc s cl mine
        if {[dict get $d kind] eq "seq"} {
            set r [::celab::char::seq_assemble $d $cn [lmap i $mine {lindex $jobs $i}] [lmap i $mine {lindex $res $i}] 1]
        } else {
            set r [::celab::char::assemble $d $cn [lmap i $mine {lindex $jobs $i}] [lmap i $mine {lindex $res $i}]]
        }
        set sim [lindex [dict get $r arcs] 0]
        # the arc without condition (the worst side state) and, for a
        # non-unate arc, every 'when' group against its own side state
        set groups [list "" $sim]
        foreach g [::celab::char::cond_groups $sim] { lappend groups [dict get $g when] $g }
        foreach {wh sg} $groups {
            set la ""
            foreach x [dict get $lc arcs] {
                if {[dict get $x from] eq [dict get $a from] && [dict get $x to] eq [dict get $a to] && [dict get $x when] eq $wh} { set la $x }
            }
            set tag "[dict get $a from]->[dict get $a to][expr {$wh ne "" ? " when $wh" : ""}]"
            if {$la eq ""} { puts "RESIM $cell: no arc $tag in $p"; set st 1; continue }
            set qs [lmap q {cell_rise cell_fall} { expr {[dict exists $sg $q] && [dict exists $la tables $q] ? $q : [continue]} }]
            if {![llength $qs]} { puts "RESIM $cell: no delay table of $tag"; set st 1; continue }
            foreach q $qs {
                set sv [lindex [dict get $sg $q] 0 0]
                set tv [::celab::char::bilinear [dict get $la tables $q] $s $cl]
                set err [expr {abs($tv - $sv) / $sv}]
                if {$err > $worst} { set worst $err }
                if {$err > [::celab::char::T char_resim_tol]} { set st 1 }
                puts [format "RESIM %s %s %s slew %.4g load %.4g sim %.5f table %.5f err %.1f%%" $cell \
                          $tag $q $s $cl $sv $tv [expr {100 * $err}]]
            }
        }
    }
    puts [format "RESIM worst %.1f%% %s" [expr {100 * $worst}] [expr {$st ? "fail" : "pass"}]]
    return $st
}

#-----------------------------------------------------------------------
# metrics: the comparison figures of one parsed Liberty cell (lib_cell_parse)
#   lc     parsed cell
# result: dict delay tran cap leak energy setup hold (worst arc at table point [3][3];
#         energy = larger of (rise_power+fall_power)/2 at [3][3], pJ); "" when absent
#-----------------------------------------------------------------------
proc ::celab::char::metrics {lc} {
    set m [dict create delay "" tran "" cap "" leak [dict get $lc leak] energy "" setup "" hold ""]
    # setup / hold: worst of rise_constraint and fall_constraint at constraint point [1][1]
    foreach a [dict get $lc cons] {
        if {![regexp {^(setup|hold)_} [dict get $a type] -> key]} continue
        foreach q {rise_constraint fall_constraint} {
            if {![dict exists $a tables $q]} continue
            set v [lindex [dict get $a tables $q] 2 1 1]
            if {$v ne "" && ([dict get $m $key] eq "" || $v > [dict get $m $key])} { dict set m $key $v }
        }
    }
    foreach a [dict get $lc arcs] {
        foreach {key qs} {delay {cell_rise cell_fall} tran {rise_transition fall_transition}} {
            foreach q $qs {
                if {![dict exists $a tables $q]} continue
                set v [lindex [dict get $a tables $q] 2 3 3]
                if {$v ne "" && ([dict get $m $key] eq "" || $v > [dict get $m $key])} { dict set m $key $v }
            }
        }
    }
    foreach a [dict get $lc power] {
        if {![dict exists $a tables rise_power] || ![dict exists $a tables fall_power]} continue
        set r [lindex [dict get $a tables rise_power] 2 3 3]; set f [lindex [dict get $a tables fall_power] 2 3 3]
        if {$r eq "" || $f eq ""} continue
        set e [expr {($r + $f) / 2.0}]
        if {[dict get $m energy] eq "" || $e > [dict get $m energy]} { dict set m energy $e }
    }
    dict for {p x} [dict get $lc pins] {
        if {[dict get $x dir] eq "input" && [dict get $x cap] ne ""} {
            if {[dict get $m cap] eq "" || [dict get $x cap] > [dict get $m cap]} { dict set m cap [dict get $x cap] }
        }
    }
    return $m
}

#-----------------------------------------------------------------------
# cmd::libcompare: bin/celab libcompare ?-corner C? ?-fresh? -> reports/compare.md
#       every lab cell of views/celab13_<C>.lib (a built cell missing from
#       it: area only) beside its kit cell: the same characterisation run on
#       the kit's SPICE netlist (kit flops/latches only with a seqspec:
#       charseq.tcl), and the kit's own Liberty value
# result: 0
#-----------------------------------------------------------------------
proc ::celab::cmd::libcompare {args} {
    variable ::celab::char::kitpair
    set cn typ_1p20V_25C
    if {[set i [lsearch -exact $args -corner]] >= 0} { set cn [lindex $args $i+1] }
    set r [::celab::char::root]
    set f [open [file join $r views celab13_$cn.lib]]; set lab [read $f]; close $f
    set kit [::celab::char::kit_text $cn]
    # kit cells through the same characteriser
    set kits {}
    # kit cells paired with a lab cell that is in the lab Liberty
    dict for {cell p} $kitpair {
        if {[string first "cell ($cell)" $lab] >= 0 && [lindex $p 1] ni $kits} { lappend kits [lindex $p 1] }
    }
    set descs {}
    foreach k [lsort $kits] {
        set d [::celab::char::kit_desc $k]
        # kit flops and latches: through the same stateful benches when
        # charseq.tcl describes them
        if {[dict get $d kind] ne "seq" || [::celab::char::seq_spec $k] ne ""} { dict set d footprint kit; lappend descs $d }
    }
    # the kit cells' results are kept in build/char/kit/<corner>/<kit>.dict;
    # -fresh (or a missing result) runs them again
    set kb [file join $r build char kit]
    set need [lmap d $descs {
        set p [file join $kb $cn [dict get $d name].dict]
        expr {("-fresh" ni $args && [file exists $p]) ? [continue] : $d}
    }]
    if {[llength $need]} { ::celab::char::characterise $need [list $cn] $kb }
    set kitsim [::celab::char::lib_text $cn [lmap d $descs {
        set f [open [file join $kb $cn [dict get $d name].dict]]; set x [read $f]; close $f; string trim $x
    }]]
    set fm {{v} { expr {$v eq "" ? "-" : [format %.4g $v]} }}
    set md "# celab13 lab cells beside the kit's cells ($cn)\n\n"
    append md "Generated by `tclsh bin/celab libcompare` (tcl/celab/char.tcl); do not edit.\n"
    append md "*lab*: views/celab13_$cn.lib (ngspice on the Magic extraction with parasitic C).\n"
    append md "*kit sim*: the same characteriser on the kit's sg13g2_stdcell.spice (no wiring parasitics).\n"
    append md "*kit lib*: the kit's own sg13g2_stdcell_$cn.lib. Delay and transition: worst arc at table\n"
    append md "point \[3\]\[3\] (slew 0.3294 ns, load index_2\[3\] x drive); Cin: largest input `capacitance`;\n"
    append md "energy: internal energy per output transition, (rise_power+fall_power)/2 at \[3\]\[3\].\n"
    append md "Setup and hold: worst of rise and fall constraint at constraint point \[1\]\[1\] (data and\n"
    append md "clock slew [lindex [dict get [::celab::char::grid] cons] 1] ns). Stateful cells: delay is the worst of their arcs (clock->Q,\n"
    append md "preset/clear, race); views/README.md says which arcs each has.\n"
    append md "A kit row 'n x' gives sites, area, leakage and energy of n kit cells; delays are of one.\n\n"
    append md "| cell | source | sites | um2 | delay ns | transition ns | setup ns | hold ns | Cin pF | leakage pW | energy pJ |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach cell [::celab::main::cells] {
        if {![dict exists $kitpair $cell]} continue
        lassign [dict get $kitpair $cell] n kc
        set lc [::celab::char::lib_cell_parse $lab $cell]
        if {[dict size $lc]} {
            set m [::celab::char::metrics $lc]
            set sites [expr {round([dict get $lc area] / [::celab::char::T site_w] / [::celab::char::T row_h])}]
            append md "| $cell | lab | $sites | [format %.2f [dict get $lc area]] | [apply $fm [dict get $m delay]] | [apply $fm [dict get $m tran]] | [apply $fm [dict get $m setup]] | [apply $fm [dict get $m hold]] | [apply $fm [dict get $m cap]] | [apply $fm [dict get $m leak]] | [apply $fm [dict get $m energy]] |\n"
        } elseif {[file exists [file join $r build gds $cell.gds]]} {
            set a [::celab::sim::lab_area $cell]
            append md "| $cell | lab (not in the Liberty: not LVS clean when it was made) | [dict get $a sites] | [dict get $a um2] | - | - | - | - | - | - | - |\n"
        } else { continue }
        set ka [::celab::sim::kit_area $kc]
        foreach {src txt} [list "kit sim" $kitsim "kit lib" $kit] {
            set kl [::celab::char::lib_cell_parse $txt $kc]
            if {![dict size $kl]} { append md "| $n x $kc | $src | - | - | - | - | - | - | - | - | - |\n"; continue }
            set m [::celab::char::metrics $kl]
            set mul {{n v} { expr {$v eq "" ? "" : $n * $v} }}
            append md "| $n x $kc | $src | [expr {$n * [dict get $ka sites]}] | [format %.2f [expr {$n * [dict get $kl area]}]] | [apply $fm [dict get $m delay]] | [apply $fm [dict get $m tran]] | [apply $fm [dict get $m setup]] | [apply $fm [dict get $m hold]] | [apply $fm [dict get $m cap]] | [apply $fm [apply $mul $n [dict get $m leak]]] | [apply $fm [apply $mul $n [dict get $m energy]]] |\n"
        }
    }
    file mkdir [file join $r reports]
    set out [expr {$cn eq "typ_1p20V_25C" ? "compare.md" : "compare_$cn.md"}]
    set f [open [file join $r reports $out] w]; puts -nonewline $f $md; close $f
    puts -nonewline $md
    return 0
}

#-----------------------------------------------------------------------
# cmd::datasheet: bin/celab datasheet ?CELL ...? -> cells/<cell>/datasheet.md
#       from views/celab13_<corner>.lib (the characteriser's tables), the
#       cell's CDL pins, its Verilog description, build/result lines and the
#       staff notes cells/<cell>/reference.md; the
#       layout picture build/png/<cell>.png is made with checks/png.py
# result: 0
#-----------------------------------------------------------------------
proc ::celab::cmd::datasheet {args} {
    variable ::celab::char::corners
    variable ::celab::char::hv_corners
    set r [::celab::char::root]
    set alllibs [dict create]
    foreach cn [concat $corners $hv_corners] {
        set p [file join $r views celab13_$cn.lib]
        if {[file exists $p]} { set f [open $p]; dict set alllibs $cn [read $f]; close $f }
    }
    set fm {{v} { expr {$v eq "" ? "-" : [format %.4g $v]} }}
    foreach cell [expr {[llength $args] ? $args : [::celab::main::cells]}] {
        if {![file exists [file join $r build gds $cell.gds]]} { puts "datasheet: $cell not built, skipped"; continue }
        # a 3.3 V cell (T(hv_cells)) is in its own corners' Liberty views
        set cns [expr {[::celab::sim::hv $cell] ? $hv_corners : $corners}]
        set libs [dict filter $alllibs script {cn -} { expr {$cn in $cns} }]
        set info [::celab::views::cell_info $cell]
        set a [::celab::sim::lab_area $cell]
        set desc ""
        set vf [file join $r cells $cell $cell.v]
        if {[file exists $vf]} { set f [open $vf]; regexp -line {cell_description\s*:\s*(.*)$} [read $f] -> desc; close $f }
        set md "# $cell\n\n"
        append md "Generated by `tclsh bin/celab datasheet $cell` (tcl/celab/char.tcl) from views/celab13_*.lib\n"
        append md "and build/result; do not edit.\n\n"
        if {$desc ne ""} { append md "[string trim $desc]\n\n" }
        set png [file join $r build png $cell.png]
        if {![catch {file mkdir [file dirname $png]; exec $::env(PYTHON_EXE) [file join $r checks png.py] \
                         [file join $r build gds $cell.gds] $cell $png 2>@1}]} {
            append md "Layout: `build/png/$cell.png` (made by checks/png.py from build/gds/$cell.gds).\n\n"
        }
        append md "## Results\n\n```\n"
        foreach k {drc lvs check sim grade} {
            set x [::celab::main::read_result $cell $k]
            if {$x ne "-"} { append md "$x\n" }
        }
        append md "```\n\n"
        # the staff notes on how the reference is drawn (cells/<cell>/reference.md;
        # the handout README.md is the assignment)
        set rf [file join $r cells $cell reference.md]
        if {[file exists $rf]} {
            set f [open $rf]; set notes [split [string trim [read $f]] \n]; close $f
            append md "## How the staff reference is drawn\n\nFrom `cells/$cell/reference.md` (staff notes).\n\n"
            append md "[regsub -all -line {^(#+) } [join [lrange $notes 1 end] \n] {#\1 }]\n\n"
        }
        append md "## Size\n\n[dict get $a sites] sites x [::celab::sim::tv $cell site_w] um, height [::celab::sim::tv $cell row_h] um: [dict get $a um2] um2\n\n"
        append md "## Pins\n\n| pin | direction |"
        foreach cn [dict keys $libs] { append md " Cin pF $cn |" }
        append md "\n|---|---|[string repeat ---| [dict size $libs]]\n"
        foreach {p d} [dict get $info pins] {
            append md "| $p | [string tolower $d] |"
            dict for {cn txt} $libs {
                set lc [::celab::char::lib_cell_parse $txt $cell]
                set c ""
                if {[dict size $lc] && [dict exists $lc pins $p]} { set c [dict get $lc pins $p cap] }
                append md " [apply $fm $c] |"
            }
            append md "\n"
        }
        set typ [expr {[dict exists $libs [lindex $cns 0]] ? [dict get $libs [lindex $cns 0]] : ""}]
        set lt [::celab::char::lib_cell_parse $typ $cell]
        if {![dict size $lt]} {
            append md "\nNot in the Liberty views (the cell was not LVS clean when `bin/celab lib` ran).\n"
        } else {
            foreach {- o fn} [regexp -all -inline {pin \((\w+)\) \{\s*direction : "output";\s*function : "([^"]*)"} [::celab::char::block $typ "cell ($cell)"]] {
                append md "\n## Function\n\n`$o = $fn`\n" 
            }
            # stateful cells: the Liberty state group (ff / latch)
            set cb [::celab::char::block $typ "cell ($cell)"]
            if {[regexp -indices {\n    (ff|latch) \(} $cb ix]} {
                set g [::celab::char::block_at $cb [expr {[lindex $ix 0] + 5}]]
                append md "\nState group (Liberty):\n\n```\n$g\n```\n"
            }
            append md "\n## Timing at table point \[3\]\[3\] (input slew 0.3294 ns)\n\n"
            append md "| corner | arc | load pF | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns | rise energy pJ | fall energy pJ |\n|---|---|---|---|---|---|---|---|---|\n"
            dict for {cn txt} $libs {
                set lc [::celab::char::lib_cell_parse $txt $cell]
                foreach x [dict get $lc arcs] pw [dict get $lc power] {
                    set tq [lindex [dict keys [dict get $x tables]] 0]
                    set row "| $cn | [dict get $x from]->[dict get $x to] ([dict get $x type][expr {[dict get $x when] ne "" ? ", when [dict get $x when]" : ""}]) | [lindex [dict get $x tables $tq] 1 3] |"
                    foreach q {cell_rise cell_fall rise_transition fall_transition} {
                        append row " [apply $fm [expr {[dict exists $x tables $q] ? [lindex [dict get $x tables $q] 2 3 3] : ""}]] |"
                    }
                    foreach q {rise_power fall_power} {
                        append row " [apply $fm [expr {[dict exists $pw tables $q] ? [lindex [dict get $pw tables $q] 2 3 3] : ""}]] |"
                    }
                    append md "$row\n"
                }
            }
            set cons {}
            dict for {cn txt} $libs {
                foreach x [dict get [::celab::char::lib_cell_parse $txt $cell] cons] { lappend cons $cn $x }
            }
            if {[llength $cons]} {
                append md "\n## Setup and hold at constraint point \[1\]\[1\] (data and clock slew [lindex [dict get [::celab::char::grid] cons] 1] ns)\n\n"
                append md "| corner | pin | related | type | rise_constraint ns | fall_constraint ns |\n|---|---|---|---|---|---|\n"
                foreach {cn x} $cons {
                    set row "| $cn | [dict get $x to] | [dict get $x from] | [dict get $x type] |"
                    foreach q {rise_constraint fall_constraint} {
                        append row " [apply $fm [expr {[dict exists $x tables $q] ? [lindex [dict get $x tables $q] 2 1 1] : ""}]] |"
                    }
                    append md "$row\n"
                }
            }
            foreach x [dict get $lt arcs] {
                foreach q {cell_rise cell_fall} {
                    if {![dict exists $x tables $q]} continue
                    lassign [dict get $x tables $q] i1 i2 v
                    append md "\n### $q [dict get $x from]->[dict get $x to], [lindex $cns 0] (ns; rows slew ns, columns load pF)\n\n"
                    append md "| slew \\ load | [join $i2 { | }] |\n|---|[string repeat ---| [llength $i2]]\n"
                    foreach s $i1 row $v { append md "| $s | [join [lmap y $row {apply $fm $y}] { | }] |\n" }
                }
            }
        }
        append md "\n## Leakage (pW)\n\n| corner | cell_leakage_power | per state |\n|---|---|---|\n"
        dict for {cn txt} $libs {
            set b [::celab::char::block $txt "cell ($cell)"]
            if {$b eq ""} continue
            regexp {cell_leakage_power : ([-0-9.e+]+);} $b -> lk
            set st [lmap {- v w} [regexp -all -inline {value : ([-0-9.e+]+);\s*when : "([^"]*)"} $b] {string cat $w " " [apply $fm $v]}]
            append md "| $cn | [apply $fm $lk] | [join $st {, }] |\n"
        }
        set out [file join $r cells $cell datasheet.md]
        set f [open $out w]; puts -nonewline $f $md; close $f
        puts "wrote $out"
    }
    return 0
}

#-----------------------------------------------------------------------
# conv_compare: every delay and transition table point of a Liberty text
#       against the fine run
#   tab    the table Liberty text; ref   dict cell -> arcs (res_arcs) of the fine run
# result: dict n <points compared> bad {<lines over tolerance>} worst_d worst_t
#         (largest relative errors, %) worst_at {<where>} worst_r (largest
#         error / tolerance) worst_r_at missing {<arcs>}
#         tolerance: T(char_conv_delay) on delay, T(char_conv_tran) on
#         transition, or T(char_conv_abs) ns, whichever is larger
#-----------------------------------------------------------------------
proc ::celab::char::conv_compare {tab ref} {
    set r [dict create n 0 bad {} worst_d 0 worst_t 0 worst_d_at {} worst_t_at {} worst_r 0 worst_r_at {} missing {}]
    dict for {cell arcl} $ref {
        set lt [lib_cell_parse $tab $cell]
        foreach a $arcl {
            set key "$cell [dict get $a from]->[dict get $a to] [dict get $a type][expr {[dict get $a when] ne "" ? " when [dict get $a when]" : ""}]"
            set b ""
            if {[dict size $lt]} {
                foreach x [dict get $lt arcs] {
                    if {[dict get $x from] eq [dict get $a from] && [dict get $x to] eq [dict get $a to] && [dict get $x type] eq [dict get $a type] && [dict get $x when] eq [dict get $a when]} { set b $x }
                }
            }
            if {$b eq ""} { dict lappend r missing $key; continue }
            dict for {q tr} [dict get $a tables] {
                if {$q ni {cell_rise cell_fall rise_transition fall_transition}} continue
                if {![dict exists $b tables $q]} { dict lappend r missing "$key $q"; continue }
                set rel [T [expr {[string match cell_* $q] ? "char_conv_delay" : "char_conv_tran"}]]
                set wk [expr {[string match cell_* $q] ? "worst_d" : "worst_t"}]
                set vt [lindex [dict get $b tables $q] 2]
                set k 0
                foreach row [lindex $tr 2] {
                    set l 0
                    foreach v $row {
                        set w [lindex $vt $k $l]
                        dict incr r n
                        if {$w eq ""} { dict lappend r bad "$key $q \[$k\]\[$l\]: no table value"; incr l; continue }
                        set e [expr {abs($w - $v)}]
                        set pct [expr {100.0 * $e / max(abs($v), 1e-9)}]
                        if {$pct > [dict get $r $wk]} { dict set r $wk $pct; dict set r ${wk}_at "$key $q \[$k\]\[$l\] table $w fine $v" }
                        # the share of its tolerance a point uses (> 1: over)
                        set ratio [expr {$e / max($rel * abs($v), [T char_conv_abs])}]
                        if {$ratio > [dict get $r worst_r]} { dict set r worst_r $ratio; dict set r worst_r_at "$key $q \[$k\]\[$l\] table $w fine $v" }
                        if {$e > max($rel * abs($v), [T char_conv_abs])} {
                            dict lappend r bad [format "%s %s \[%d\]\[%d\]: table %s fine %s (%.2f %%)" $key $q $k $l $w $v $pct]
                        }
                        incr l
                    }
                    incr k
                }
            }
        }
    }
    return $r
}

#-----------------------------------------------------------------------
# res_arcs: the timing arcs of a result dict (assemble / seq_assemble) in
#       the form lib_cell_parse gives them (the 'when' groups included)
#   r      result dict
# result: list of dicts from to type when tables {q {slews loads values}}
#-----------------------------------------------------------------------
proc ::celab::char::res_arcs {r} {
    set out {}
    foreach a [dict get $r arcs] {
        set type [expr {[dict exists $a type] ? [dict get $a type] : "combinational"}]
        foreach g [concat [cond_groups $a] [list [dict merge $a {when ""}]]] {
            set tabs [dict create]
            foreach q {cell_rise cell_fall rise_transition fall_transition} {
                if {[dict exists $g $q]} { dict set tabs $q [list [dict get $a slews] [dict get $a loads] [dict get $g $q]] }
            }
            lappend out [dict create from [dict get $a from] to [dict get $a to] type $type when [dict get $g when] tables $tabs]
        }
    }
    return $out
}

#-----------------------------------------------------------------------
# cmd::conv: bin/celab conv ?-lib DIR? ?-corners LIST? ?CELL ...?
#       the convergence test: every timing arc of every cell of
#       DIR/celab13_<corner>.lib (default views/, every corner) run again
#       with the fine settings (no leakage, no setup/hold decks) and
#       compared point by point (conv_compare)
# result: 0 when every point is within tolerance, else 1; prints per corner
#         "CONV <corner> points <n> worst delay <%> (<where>) worst transition
#         <%> (<where>) over <n>", the points over tolerance, "CONV pass|fail"
#-----------------------------------------------------------------------
proc ::celab::cmd::conv {args} {
    variable ::celab::char::corners
    set dir [file join [::celab::char::root] views]; set cns $corners
    while {[string match -* [lindex $args 0]]} {
        switch -- [lindex $args 0] {
            -lib { set dir [lindex $args 1] }
            -corners { set cns [lindex $args 1] }
            default { error "usage: celab conv ?-lib DIR? ?-corners LIST? ?CELL ...?" }
        }
        set args [lrange $args 2 end]
    }
    set ::celab::char::fine 1
    set t0 [clock milliseconds]
    set texts [dict create]; set jobs {}; set own {}
    foreach cn $cns {
        set f [open [file join $dir celab13_$cn.lib]]; dict set texts $cn [read $f]; close $f
        set cells [expr {[llength $args] ? $args : [lmap {- c} [regexp -all -inline {cell \((\w+)\)} [dict get $texts $cn]] {set c}]}]
        foreach cell $cells {
            set d [::celab::char::lab_desc $cell]
            if {[dict get $d kind] eq "phys"} continue
            foreach j [::celab::char::plan $d $cn [file join [::celab::char::root] build conv $cn $cell]] {
                if {[lindex $j 3 0] in {arc seq}} { lappend jobs $j; lappend own [list $cn $cell $d] }
            }
        }
    }
    set res [::celab::char::run_jobs $jobs]
    set st 0
    foreach cn $cns {
        set ref [dict create]
        foreach o [lsort -unique [lmap x $own {expr {[lindex $x 0] eq $cn ? [lrange $x 1 2] : [continue]}}]] {
            lassign $o cell d
            set idx [lsearch -all -exact -index 1 [lmap x $own {lrange $x 0 1}] $cell]
            set idx [lmap i $idx {expr {[lindex $own $i 0] eq $cn ? $i : [continue]}}]
            set js [lmap i $idx {lindex $jobs $i}]; set ms [lmap i $idx {lindex $res $i}]
            if {[dict get $d kind] eq "seq"} {
                set r [::celab::char::seq_assemble $d $cn $js $ms 1]
            } else {
                set r [::celab::char::assemble $d $cn $js $ms]
            }
            dict set ref $cell [::celab::char::res_arcs $r]
        }
        set c [::celab::char::conv_compare [dict get $texts $cn] $ref]
        set nb [llength [dict get $c bad]]
        puts [format "CONV %s points %d worst delay %.2f%% (%s) worst transition %.2f%% (%s) over %d" $cn [dict get $c n] \
                  [dict get $c worst_d] [dict get $c worst_d_at] [dict get $c worst_t] [dict get $c worst_t_at] $nb]
        puts [format "CONV %s tolerance used at most %.2f (%s)" $cn [dict get $c worst_r] [dict get $c worst_r_at]]
        foreach b [dict get $c bad] { puts "CONV $cn $b" }
        foreach m [dict get $c missing] { puts "CONV $cn missing in the Liberty: $m" }
        if {$nb || [llength [dict get $c missing]]} { set st 1 }
    }
    puts [format "CONV %s (%d decks, %.1f s wall, %d at once)" [expr {$st ? "fail" : "pass"}] [llength $jobs] \
              [expr {([clock milliseconds] - $t0) / 1000.0}] [::celab::char::njobs]]
    return $st
}

#-----------------------------------------------------------------------
# kit_cap: input capacitance of a kit cell measured as the lab cells' is
#       (input charge over the input edge at slew meas_slew, load meas_load,
#       table settings), beside the kit Liberty's rise/fall_capacitance
#   kits   kit cell names (combinational)
#   cn     corner
# result: list of {cell pin edge sim_pF kit_pF}
#-----------------------------------------------------------------------
proc ::celab::char::kit_cap {kits cn} {
    set jobs {}; set own {}
    foreach k $kits {
        set d [kit_desc $k]
        foreach j [plan $d $cn [file join [root] build kitcap $cn $k] [list [T meas_slew]] [list [T meas_load]]] {
            if {[lindex $j 3 0] ne "arc"} continue
            lappend jobs $j; lappend own $k
        }
    }
    set res [run_jobs $jobs]
    set kt [kit_text $cn]
    set out {}
    foreach k $kits {
        set idx [lsearch -all -exact $own $k]
        set r [assemble [kit_desc $k] $cn [lmap i $idx {lindex $jobs $i}] [lmap i $idx {lindex $res $i}]]
        set b [block $kt "cell ($k)"]
        dict for {p c} [dict get $r pins] {
            set pb [lindex [lsearch -inline -index 0 [groups $b {pin \((\w+)\)}] $p] 1]
            foreach e {rise fall} {
                regexp "\n      ${e}_capacitance : (\[0-9.e+-\]+);" $pb -> kv
                lappend out [list $k $p $e [dict get $c $e] $kv]
            }
        }
    }
    return $out
}
