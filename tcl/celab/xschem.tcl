# tcl/celab/xschem.tcl -- xschem views of every lab cell (issue 13 item 5)
#
#   celab schematic ?-force? ?cell...?
#                               write cells/<cell>/<cell>.sch and .sym from the
#                               cell's CDL (the kit's sg13g2_pr device symbols
#                               on a grid, joined by net labels); a hand-drawn
#                               file (no marker) is kept unless -force
#   celab xschem-lvs ?cell...?  netlist each cell's symbol + schematic with
#                               xschem (kit xschemrc) and compare the netlist
#                               with the hand CDL in netgen (kit setup)
#
# A file that carries the generated marker (see `marker`) is regenerated and
# compared by tests/xschem.test; a hand-drawn .sch (marker removed) is only
# netlisted and compared with the CDL.

namespace eval ::celab::xschem {
    variable marker "* celab13: generated from the cell's CDL by bin/celab schematic; regenerate it, do not edit"
    variable header "xschem version=3.4.7 file_version=1.2"
    # schematic grid (xschem units): device pitch, row pitch, devices a row
    variable dx 280
    variable dy 260
    variable per_row 8
}

#-----------------------------------------------------------------------
# kitdir: the kit's xschem folder
# result: $PDK_ROOT/ihp-sg13g2/libs.tech/xschem
#-----------------------------------------------------------------------
proc ::celab::xschem::kitdir {} {
    return [file join [::celab::main::pdk] libs.tech xschem]
}

#-----------------------------------------------------------------------
# read_cdl: parse a lab cell's hand CDL
#   path   cells/<cell>/<cell>.cdl
# result: dict name <subckt> ports {..} pininfo {pin I|O|B ...}
#         notes {comment lines} devices {{kind name nodes model params} ...}
#         (kind M: 4 nodes, D: 2 nodes; params a list of key=value)
#-----------------------------------------------------------------------
proc ::celab::xschem::read_cdl {path} {
    set f [open $path]; set text [read $f]; close $f
    set text [string map [list "\n+" " "] $text]
    set d [dict create name "" ports {} pininfo {} notes {} devices {}]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^\*\.PININFO\s+(.*)$} $line -> info]} {
            foreach p $info { dict lappend d pininfo {*}[split $p :] }
        } elseif {[regexp {^\*\.(ipin|opin|iopin)\s+(\S+)} $line -> k p]} {
            dict lappend d pininfo $p [dict get {ipin I opin O iopin B} $k]
        } elseif {[regexp {^\*\s?(.*)$} $line -> c]} {
            if {[dict get $d name] eq ""} { dict lappend d notes $c }
        } elseif {[regexp -nocase {^\.SUBCKT\s+(\S+)\s*(.*)$} $line -> n ports]} {
            dict set d name $n; dict set d ports $ports
        } elseif {[regexp -nocase {^\.ENDS} $line]} {
        } elseif {[regexp -nocase {^([MD])(\S+)\s+(.*)$} $line -> k n rest]} {
            set k [string toupper $k]
            set nn [expr {$k eq "M" ? 4 : 2}]
            set nodes [lrange $rest 0 [expr {$nn - 1}]]
            set model [lindex $rest $nn]
            set params [lrange $rest [expr {$nn + 1}] end]
            dict lappend d devices [list $k $k$n $nodes $model $params]
        } else {
            error "$path: line not understood by the schematic writer: $line"
        }
    }
    if {[dict get $d name] eq ""} { error "$path: no .SUBCKT" }
    return $d
}

#-----------------------------------------------------------------------
# kit_pins: the pins of a kit device symbol in netlist (@pinlist) order
#   model  device model, the symbol sg13g2_pr/<model>.sym of the kit
# result: list of {name x y} (pin centre in symbol units)
#-----------------------------------------------------------------------
proc ::celab::xschem::kit_pins {model} {
    set p [file join [kitdir] sg13g2_pr $model.sym]
    if {![file exists $p]} { error "no kit symbol for $model ($p)" }
    set f [open $p]; set t [read $f]; close $f
    set pins {}
    set i 0
    foreach {- x0 y0 x1 y1 attr} [regexp -all -inline -line {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$} $t] {
        regexp {name=(\S+)} $attr -> n
        set num [expr {[regexp {sim_pinnumber=(\d+)} $attr -> k] ? $k : [incr i]}]
        lappend pins [list $num $n [expr {round(($x0 + $x1) / 2.0)}] [expr {round(($y0 + $y1) / 2.0)}]]
    }
    return [lmap p [lsort -integer -index 0 $pins] {lrange $p 1 3}]
}

#-----------------------------------------------------------------------
# esc: text made safe inside an xschem {...} field
#   s   text
# result: escaped text
#-----------------------------------------------------------------------
proc ::celab::xschem::esc {s} {
    return [string map [list \\ \\\\ \{ \\\{ \} \\\}] $s]
}

#-----------------------------------------------------------------------
# label: a net label on a short wire from a device pin, away from the symbol
#   x y    pin position in the schematic
#   px py  pin position in the symbol (gives the side it leaves from)
#   net    net name
#   id     label instance number
# result: schematic lines (one wire N, one lab_pin C)
#-----------------------------------------------------------------------
proc ::celab::xschem::label {x y px py net id} {
    if {abs($py) > abs($px)} {
        # top or bottom pin: vertical stub, text to the right of its end
        set s [expr {$py < 0 ? -20 : 20}]
        set x1 $x; set y1 [expr {$y + $s}]; set rot 0; set flip 1
    } elseif {$px < 0} {
        # left pin (gate): stub to the left, text left of it
        set x1 [expr {$x - 20}]; set y1 $y; set rot 0; set flip 0
    } else {
        # right pin (bulk): past the symbol's parameter text, text right of it
        set x1 [expr {$x + 90}]; set y1 $y; set rot 0; set flip 1
    }
    return [list "N $x $y $x1 $y1 {lab=$net}" "C {lab_pin.sym} $x1 $y1 $rot $flip {name=l$id sig_type=std_logic lab=$net}"]
}

#-----------------------------------------------------------------------
# sch_text: the generated schematic of one cell
#   cell   cell name (cells/<cell>/<cell>.cdl)
# result: .sch file text
#-----------------------------------------------------------------------
proc ::celab::xschem::sch_text {cell} {
    variable marker; variable header; variable dx; variable dy; variable per_row
    set cdl [read_cdl [file join $::celab::main::root cells $cell $cell.cdl]]
    set out [list "v {$header\n$marker\n}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    # title and the CDL's own notes
    lappend out "T {[esc $cell]} 0 -160 0 0 0.6 0.6 {}"
    set notes [lrange [dict get $cdl notes] 1 end]
    lappend out "T {[esc [join [concat [list "from $cell.cdl:"] $notes] \n]]} 0 -110 0 0 0.25 0.25 {layer=8}"
    set y0 [expr {40 + 20 * [llength $notes]}]
    # pins in .SUBCKT order: ipin / opin / iopin by PININFO
    set info [dict get $cdl pininfo]
    set i 0
    foreach p [dict get $cdl ports] {
        set dir [expr {[dict exists $info $p] ? [dict get $info $p] : "B"}]
        set sym [dict get {I ipin.sym O opin.sym B iopin.sym} $dir]
        set y [expr {$y0 + 40 * $i}]
        lappend out "C {$sym} 80 $y 0 0 {name=p[incr i] lab=$p}"
    }
    # devices: PMOS rows, then NMOS rows, then the rest; CDL order in a row
    set groups {pmos {} nmos {} other {}}
    foreach dev [dict get $cdl devices] {
        set m [lindex $dev 3]
        set g [expr {[string match *pmos $m] ? "pmos" : ([string match *nmos $m] ? "nmos" : "other")}]
        dict lappend groups $g $dev
    }
    set row 0; set id 0
    foreach g {pmos nmos other} {
        set k 0
        foreach dev [dict get $groups $g] {
            lassign $dev kind name nodes model params
            set x [expr {360 + $dx * ($k % $per_row)}]
            set y [expr {$y0 + $dy * ($row + $k / $per_row)}]
            set attr [concat [list name=$name] $params [list model=$model spiceprefix=X]]
            lappend out "C {sg13g2_pr/$model.sym} $x $y 0 0 {[join $attr]}"
            foreach pin [kit_pins $model] net $nodes {
                lassign $pin - px py
                if {$net eq ""} { error "$cell: $name has fewer nodes than $model.sym has pins" }
                lappend out {*}[label [expr {$x + $px}] [expr {$y + $py}] $px $py $net [incr id]]
            }
            incr k
        }
        if {$k} { incr row [expr {($k + $per_row - 1) / $per_row}] }
    }
    return [join $out \n]\n
}

#-----------------------------------------------------------------------
# sym_text: the generated symbol of one cell: inputs left, outputs right,
#   VDD on top, VSS at the bottom; pins in the CDL's .SUBCKT order
#   cell   cell name
# result: .sym file text
#-----------------------------------------------------------------------
proc ::celab::xschem::sym_text {cell} {
    variable marker; variable header
    set cdl [read_cdl [file join $::celab::main::root cells $cell $cell.cdl]]
    set info [dict get $cdl pininfo]
    set side {left {} right {} top {} bottom {}}
    foreach p [dict get $cdl ports] {
        set dir [expr {[dict exists $info $p] ? [dict get $info $p] : "B"}]
        if {$dir eq "I"} { set s left } elseif {$dir eq "O"} { set s right } \
        elseif {[string match VDD* $p]} { set s top } elseif {[string match VSS* $p]} { set s bottom } \
        else { set s right }
        dict lappend side $s $p
    }
    set nl [llength [dict get $side left]]; set nr [llength [dict get $side right]]
    set h [expr {40 * max(2, $nl, $nr) + 40}]
    set w 120
    set out [list "v {$header\n$marker\n}" "G {}"]
    lappend out "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    lappend out "V {}" "S {}" "E {}"
    lappend out "L 4 0 0 $w 0 {}" "L 4 $w 0 $w $h {}" "L 4 $w $h 0 $h {}" "L 4 0 $h 0 0 {}"
    set pins {}
    # pin geometry: {x y stub-x stub-y text-x text-y justify}
    foreach {s list} $side {
        set n [llength $list]
        set k 0
        foreach p $list {
            incr k
            switch $s {
                left   { set y [expr {$h / 2 - 20 * ($n - 1) + 40 * ($k - 1)}]; set g [list -20 $y 0 $y 4 [expr {$y - 6}] 0 0] }
                right  { set y [expr {$h / 2 - 20 * ($n - 1) + 40 * ($k - 1)}]; set g [list [expr {$w + 20}] $y $w $y [expr {$w - 4}] [expr {$y - 6}] 0 1] }
                top    { set x [expr {$w / 2 - 20 * ($n - 1) + 40 * ($k - 1)}]; set g [list $x -20 $x 0 [expr {$x - 10}] 4 0 0] }
                bottom { set x [expr {$w / 2 - 20 * ($n - 1) + 40 * ($k - 1)}]; set g [list $x [expr {$h + 20}] $x $h [expr {$x - 10}] [expr {$h - 16}] 0 0] }
            }
            dict set pins $p $g
        }
    }
    foreach p [dict get $cdl ports] {
        lassign [dict get $pins $p] x y sx sy tx ty rot flip
        set dir [expr {[dict exists $info $p] ? [dict get {I in O out B inout} [dict get $info $p]] : "inout"}]
        lappend out "L 4 $x $y $sx $sy {}"
        lappend out "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$p dir=$dir}"
        lappend out "T {$p} $tx $ty $rot $flip 0.2 0.2 {}"
    }
    lappend out "T {@symname} 0 [expr {$h + 26}] 0 0 0.25 0.25 {}"
    lappend out "T {@name} 0 -36 0 0 0.25 0.25 {}"
    return [join $out \n]\n
}

#-----------------------------------------------------------------------
# write: the generated .sch and .sym of a cell; an existing file without
#   the generated marker (drawn by hand) is kept unless force is 1
#   cell   cell name
#   dir    output folder (default cells/<cell>)
#   force  1: overwrite hand-drawn files too
# result: list of {file wrote|kept}
#-----------------------------------------------------------------------
proc ::celab::xschem::write {cell {dir ""} {force 0}} {
    variable marker
    if {$dir eq ""} { set dir [file join $::celab::main::root cells $cell] }
    file mkdir $dir
    set files {}
    foreach {ext proc} {sch sch_text sym sym_text} {
        set p [file join $dir $cell.$ext]
        if {!$force && [file exists $p]} {
            set f [open $p]; set old [read $f]; close $f
            if {[string first $marker $old] < 0} { lappend files [list $p kept]; continue }
        }
        set t [$proc $cell]
        set f [open $p w]; puts -nonewline $f $t; close $f
        lappend files [list $p wrote]
    }
    return $files
}

#-----------------------------------------------------------------------
# netlist: xschem (kit xschemrc, batch) netlists a one-instance wrapper of
#   the cell's symbol, so the subcircuit comes from its .sch through its .sym
#   cell   cell name
#   dir    run folder
#   src    folder holding <cell>.sym and <cell>.sch (default cells/<cell>)
# result: path of the SPICE netlist; an error when xschem wrote none
#-----------------------------------------------------------------------
proc ::celab::xschem::netlist {cell dir {src ""}} {
    if {$src eq ""} { set src [file join $::celab::main::root cells $cell] }
    file delete -force $dir
    file mkdir $dir
    set sym [file normalize [file join $src $cell.sym]]
    foreach p [list $sym [file rootname $sym].sch] {
        if {![file exists $p]} { error "$cell: no [file tail $p] (an xschem view is missing)" }
    }
    set tb [file join $dir tb_$cell.sch]
    set f [open $tb w]
    puts $f "v {xschem version=3.4.7 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}"
    puts $f "C {$sym} 0 0 0 0 {name=x1}"
    close $f
    set rc [file join [kitdir] xschemrc]
    # the kit's xschemrc reads the kit name from env PDK (else it looks for
    # another kit's files and stops half way)
    if {![info exists ::celab::T(pdk)]} { source [file join $::celab::main::root tech celab.tcl] }
    set log [file join $dir xschem.log]
    catch {exec env PDK=$::celab::T(pdk) xschem -n -s -q -x -r --rcfile $rc \
               --tcl {set top_is_subckt 0; set lvs_netlist 0} \
               -o $dir -N $cell.spice $tb </dev/null >& $log}
    set f [open $log]; set l [read $f]; close $f
    if {[regexp -line {^.*(Tcl_AppInit\(\) error|error: can not execute).*$} $l m]} {
        error "$cell: xschem did not load the kit's xschemrc: $m (see $log)"
    }
    set out [file join $dir $cell.spice]
    if {![file exists $out]} { error "$cell: xschem wrote no netlist (see $log)" }
    return $out
}

#-----------------------------------------------------------------------
# notes: what xschem printed while netlisting the cell's own schematic
#   (its section of the log, after "-----------<path>/<cell>.sch"; the
#   wrapper's open nets are in the wrapper's section and not counted)
#   log    xschem.log of netlist
#   cell   cell name
# result: list of lines (empty when xschem had nothing to say)
#-----------------------------------------------------------------------
proc ::celab::xschem::notes {log cell} {
    set f [open $log]; set t [read $f]; close $f
    set in 0; set out {}
    foreach l [split $t \n] {
        if {[string match -----------* $l]} { set in [string match */$cell.sch $l]; continue }
        if {$in && [string trim $l] ne ""} { lappend out [string trim $l] }
    }
    return $out
}

#-----------------------------------------------------------------------
# subckt: one .subckt of a SPICE file
#   path   netlist
#   name   subcircuit name
# result: dict ports {..} pininfo {pin dir ...} (from *.PININFO or xschem's
#         *.ipin/*.opin/*.iopin lines) devices <count> text <lines>
#-----------------------------------------------------------------------
proc ::celab::xschem::subckt {path name} {
    set f [open $path]; set t [string map [list "\n+" " "] [read $f]]; close $f
    set in 0; set d [dict create ports {} pininfo {} devices 0 text {}]
    foreach line [split $t \n] {
        if {[regexp -nocase "^\\.subckt\\s+[string map {. \\.} $name]\\s+(.*)$" $line -> ports]} {
            set in 1; dict set d ports $ports; dict lappend d text $line; continue
        }
        if {!$in} continue
        dict lappend d text $line
        if {[regexp -nocase {^\.ends} $line]} break
        if {[regexp {^\*\.PININFO\s+(.*)$} $line -> info]} {
            foreach p $info { dict lappend d pininfo {*}[split $p :] }
        } elseif {[regexp {^\*\.(ipin|opin|iopin)\s+(\S+)} $line -> k p]} {
            dict lappend d pininfo $p [dict get {ipin I opin O iopin B} $k]
        } elseif {[regexp {^[A-Za-z]} $line]} {
            dict incr d devices
        }
    }
    if {!$in} { error "no .subckt $name in $path" }
    return $d
}

#-----------------------------------------------------------------------
# cdl_x: the CDL as netgen's kit setup reads it beside an xschem netlist:
#   M and D lines as X lines (the kit symbols' spiceprefix), m=1/ng=1 dropped,
#   a diode's a=/p= dropped when they are its w x l rectangle (rect_diode)
#   cdl    input CDL
#   out    output SPICE
# result: out
#-----------------------------------------------------------------------
proc ::celab::xschem::cdl_x {cdl out} {
    set f [open $cdl]; set text [read $f]; close $f
    set lines {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {[regexp -nocase {^\s*([MD]\S+)\s+(.*)$} $line -> name rest]} {
            set words {}
            foreach w $rest {
                if {[regexp -nocase {^(ng|m)=(.*)$} $w -> k v]} {
                    if {$v ne "1"} { error "$cdl: $w not supported for netgen" }
                    continue
                }
                lappend words $w
            }
            set line "X$name [join [rect_diode $words] { }]"
        }
        lappend lines $line
    }
    set f [open $out w]; puts $f [join $lines \n]; close $f
    return $out
}

#-----------------------------------------------------------------------
# rect_diode: the words of a device line without a= and p= when they are
#   those of a w x l rectangle (w*l and 2(w+l) within 1 %): the kit's diode
#   symbols (dantenna, dpantenna) write only w and l; other a/p are kept
#   (and then fail the comparison, as they should)
#   words  nodes, model and key=value words of one line
# result: words
#-----------------------------------------------------------------------
proc ::celab::xschem::rect_diode {words} {
    set v {}
    foreach w $words { if {[regexp {^(\w+)=(\S+)$} $w -> k x]} { dict set v [string tolower $k] [si $x] } }
    if {![dict exists $v a] || ![dict exists $v p] || ![dict exists $v w] || ![dict exists $v l]} { return $words }
    set a [expr {[dict get $v w] * [dict get $v l]}]; set pp [expr {2 * ([dict get $v w] + [dict get $v l])}]
    if {abs([dict get $v a] - $a) > 0.01 * $a || abs([dict get $v p] - $pp) > 0.01 * $pp} { return $words }
    return [lmap w $words {expr {[regexp -nocase {^[ap]=} $w] ? [continue] : $w}}]
}

#-----------------------------------------------------------------------
# si: a SPICE number with its scale suffix as a plain number
#   x   text such as 780n, 1.12u, 608.4f
# result: number
#-----------------------------------------------------------------------
proc ::celab::xschem::si {x} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumk])?$} $x -> n u]} { return $x }
    set m [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $u]]
    return [expr {$n * $m}]
}

#-----------------------------------------------------------------------
# finish: a comparison's result with xschem's complaints put in front
#   r      dict with reason_prefix (xschem's complaints or "")
#   d      dict match reason (the checks' own result)
# result: dict match reason netlist report (match 0 when xschem complained)
#-----------------------------------------------------------------------
proc ::celab::xschem::finish {r d} {
    set pre [dict get $r reason_prefix]
    set r [dict remove [dict merge $r $d] reason_prefix]
    if {$pre ne ""} { dict set r match 0; dict set r reason "$pre[dict get $r reason]" }
    return $r
}

#-----------------------------------------------------------------------
# compare: a cell's xschem netlist against its hand CDL
#   cell   cell name
#   dir    run folder (default build/xschem/<cell>)
#   src    folder of the .sch/.sym (default cells/<cell>)
# result: dict match 0|1 reason <text> netlist <file> report <netgen output>
#-----------------------------------------------------------------------
proc ::celab::xschem::compare {cell {dir ""} {src ""}} {
    set root $::celab::main::root
    if {$dir eq ""} { set dir [file join $root build xschem $cell] }
    set cdlp [file join $root cells $cell $cell.cdl]
    set net [netlist $cell $dir $src]
    set x [subckt $net $cell]
    set c [read_cdl $cdlp]
    # a pin the CDL itself leaves unconnected (the antenna cell's VDD) is an
    # open net in the schematic too: that note is not a fault
    set used [concat {*}[lmap dv [dict get $c devices] {lindex $dv 2}]]
    set notes {}
    foreach n [notes [file join $dir xschem.log] $cell] {
        if {[regexp {open net: (\S+)$} $n -> p] && $p in [dict get $c ports] && $p ni $used} continue
        lappend notes $n
    }
    set r [dict create netlist $net report ""]
    # xschem's own complaints about the cell's schematic (open or undriven
    # nets) make a mismatch; they lead the reason of the checks below
    set pre [expr {[llength $notes] ? "xschem: [join $notes {; }]; " : ""}]
    set r [dict merge $r [dict create reason_prefix $pre]]
    # pins: names and order from the symbol, directions from the schematic
    if {[dict get $x ports] ne [dict get $c ports]} {
        return [finish $r [dict create match 0 reason "pins [dict get $x ports] differ from the CDL's [dict get $c ports]"]]
    }
    set want [dict get $c pininfo]; set got [dict get $x pininfo]
    foreach p [dict get $c ports] {
        if {[dict exists $want $p] && (![dict exists $got $p] || [dict get $got $p] ne [dict get $want $p])} {
            set g [expr {[dict exists $got $p] ? [dict get $got $p] : "none"}]
            return [finish $r [dict create match 0 reason "pin $p direction $g, the CDL says [dict get $want $p]"]]
        }
    }
    # a cell without devices (the tap): nothing for netgen to compare
    if {[llength [dict get $c devices]] == 0} {
        set ok [expr {[dict get $x devices] == 0}]
        return [finish $r [dict create match $ok reason [expr {$ok ? "no devices in either (pins compared)" : "the schematic has devices, the CDL none"}]]]
    }
    # netgen with the kit's setup; property errors (W, L) count as a mismatch
    set ref [cdl_x $cdlp [file join $dir ${cell}_cdl.spice]]
    set setup [file join [::celab::main::pdk] libs.tech netgen ihp-sg13g2_setup.tcl]
    set rep [file join $dir netgen.out]
    catch {exec netgen -batch lvs "$net $cell" "$ref $cell" $setup $rep >& [file join $dir netgen.log]}
    set t ""
    if {[file exists $rep]} { set f [open $rep]; set t [read $f]; close $f }
    set props [regexp {Property errors were found} $t]
    set ok [expr {[regexp {Circuits match (uniquely|correctly)} $t] && !$props}]
    set why [expr {$ok ? "circuits match" : ($props ? "device sizes differ (netgen property errors)" : "circuits do not match")}]
    if {!$ok && [regexp {Netlists do not match} $t]} { set why "netlists do not match (devices or nets differ)" }
    if {!$ok && [regexp {failed pin matching|pin lists are not equivalent} $t]} { append why "; pins differ" }
    return [finish $r [dict create match $ok reason $why report $rep]]
}

proc ::celab::cmd::schematic {args} {
    set force [expr {[lsearch $args -force] >= 0}]
    set args [lsearch -all -inline -not $args -force]
    foreach c [expr {[llength $args] ? $args : [::celab::main::cells]}] {
        foreach r [::celab::xschem::write $c "" $force] {
            lassign $r p what
            puts "$what $p[expr {$what eq "kept" ? " (drawn by hand: -force overwrites it)" : ""}]"
        }
    }
    return 0
}

proc ::celab::cmd::xschem-lvs {args} {
    set bad 0
    foreach c [expr {[llength $args] ? $args : [::celab::main::cells]}] {
        if {[catch {::celab::xschem::compare $c} r]} {
            puts "XSCHEM $c ERROR $r"; incr bad; continue
        }
        puts "XSCHEM $c [expr {[dict get $r match] ? "match" : "MISMATCH"}] [dict get $r reason]"
        if {![dict get $r match]} { incr bad }
    }
    return [expr {$bad ? 1 : 0}]
}
