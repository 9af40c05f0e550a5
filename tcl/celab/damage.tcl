# tcl/celab/damage.tcl -- the damage table: do the checks catch a broken cell?
#
#   celab damage ?-j N? ?cell ...?     damage copies of every LVS-clean lab cell,
#                                      run the named checks on each copy, print
#                                      the table and write build/damage.md
#   celab damage-job <damage> <cell> ?args?   one copy + its checks (run by the
#                                      pool; prints ROW lines)
#
# Each damage is made by checks/damage_gds.py from the built GDS
# (build/gds/<cell>.gds) into build/damage/<damage>/<cell>/<cell>.gds; the Magic
# copy the netgen and simulation checks need is that GDS read back by Magic
# (gds read; save), so one edit feeds every check. The checks are the project's
# own procs, never re-implemented here:
#   DRC        ::celab::main::drc_batch (kit run_drc.py --no_density, every copy
#              in one batched run); caught = M1.b reported
#   LVS        ::celab::main::lvs_klayout (kit run_lvs.py) and ::celab::main::extract
#              + ::celab::main::lvs_netgen; caught = no match
#   simulation ::celab::sim::check on the damaged extraction, typical corner only
#              (a damage that breaks the logic breaks it at typ); caught = fail
#   LEF pins   checks/lef_check.py (when it exists)
#   Liberty    tcl/celab/char.tcl regenerate-and-compare and re-simulation (when
#              they exist)
# The same pipeline runs first on an undamaged copy ("none") of every cell: a
# damage row counts as caught only when that check passes on the undamaged copy
# and fails on the damaged one.

namespace eval ::celab::damage {
    # damage -> checks that must catch it
    variable plan {
        spacing   {drc}
        nocontact {lvs_klayout lvs_netgen}
        swap      {lvs_klayout lvs_netgen sim}
        cut       {lvs_klayout lvs_netgen sim}
        lefpin    {lef_check}
        libdelay  {lib_compare lib_resim}
    }
    variable what {
        none      "undamaged copy"
        spacing   "Metal1 spacing cut below M1.b"
        nocontact "only contact of a node removed"
        swap      "two inputs swapped (pin labels moved)"
        cut       "Metal1 node cut"
        lefpin    "LEF pin moved off its shape"
        libdelay  "Liberty delay halved"
    }
    variable results {}
}
namespace eval ::celab::cmd {}

#-----------------------------------------------------------------------
# root / dir: repository root and a damage run folder
#   damage cell   names
# result: path build/damage/<damage>/<cell>
#-----------------------------------------------------------------------
proc ::celab::damage::root {} { return $::celab::main::root }
proc ::celab::damage::dir {damage cell} { return [file join [root] build damage $damage $cell] }

#-----------------------------------------------------------------------
# check_file: the file a check needs; exists = the check can run
#   check   drc | lvs_klayout | lvs_netgen | sim | lef_check | lib_compare | lib_resim
# result: path of the file that implements it
#-----------------------------------------------------------------------
proc ::celab::damage::check_file {check} {
    set r [root]
    switch -- $check {
        drc - lvs_klayout - lvs_netgen { return [file join $r tcl celab main.tcl] }
        sim       { return [file join $r tcl celab sim.tcl] }
        lef_check { return [file join $r checks lef_check.py] }
        lib_compare - lib_resim { return [file join $r tcl celab char.tcl] }
    }
    error "unknown check $check"
}

#-----------------------------------------------------------------------
# check_available: is the check implemented (file and proc present)?
#   check   as check_file
#   cell    the damaged cell (a Liberty check needs that cell's view)
# result: 1 / 0
#-----------------------------------------------------------------------
proc ::celab::damage::check_available {check {cell ""}} {
    if {![file exists [check_file $check]]} { return 0 }
    switch -- $check {
        lib_compare { return [expr {[info commands ::celab::cmd::lib] ne "" && [file exists [lib_file $cell]]}] }
        lib_resim   { return [expr {[info commands ::celab::cmd::resim] ne "" && [file exists [lib_file $cell]]}] }
    }
    return 1
}

#-----------------------------------------------------------------------
# pins: pins of a cell from its CDL *.PININFO line
#   cell  cell name
#   dir   I | O | B
# result: pin names in PININFO order
#-----------------------------------------------------------------------
proc ::celab::damage::pins {cell dir} {
    set f [open [file join [root] cells $cell $cell.cdl]]; set x [read $f]; close $f
    if {![regexp -line {^\*\.PININFO\s+(.*)$} $x -> info]} { return {} }
    set out {}
    foreach p $info { lassign [split $p :] n d; if {$d eq $dir} { lappend out $n } }
    return $out
}

#-----------------------------------------------------------------------
# swap_pair: two inputs whose exchange changes the cell's function
#   cell  cell name
# result: {P1 P2 why} or {} when no pair applies (why says how it was chosen)
#-----------------------------------------------------------------------
proc ::celab::damage::swap_pair {cell} {
    set ins [pins $cell I]
    if {[llength $ins] < 2} { return {} }
    set v [file join [root] cells $cell $cell.v]
    if {![file exists $v]} { return [list {*}[lrange $ins 0 1] "first two inputs (no Verilog model to test symmetry)"] }
    set model [::celab::sim::vmodel $v $cell]
    if {[dict get $model seq]} { return [list {*}[lrange $ins 0 1] "first two inputs (sequential model)"] }
    set mi [dict get $model inputs]
    set t [::celab::sim::truth $v $cell $model [file join [root] build damage icarus $cell]]
    for {set i 0} {$i < [llength $mi]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $mi]} {incr j} {
            dict for {vec out} $t {
                set sw [lreplace [lreplace $vec $i $i [lindex $vec $j]] $j $j [lindex $vec $i]]
                if {[dict get $t $sw] ne $out} {
                    return [list [lindex $mi $i] [lindex $mi $j] "function changes when swapped (Verilog model)"]
                }
            }
        }
    }
    return {}
}

#-----------------------------------------------------------------------
# gds2mag: Magic copy of a (damaged) GDS, for extraction
#   gds top magdir
# result: magdir (holding <top>.mag)
#-----------------------------------------------------------------------
proc ::celab::damage::gds2mag {gds top magdir} {
    file mkdir $magdir
    set s [file join $magdir gds2mag.tcl]
    set f [open $s w]
    puts $f [string map [list @GDS@ $gds @TOP@ $top @DIR@ $magdir] {
if {[catch {
    gds read @GDS@
    load @TOP@
    save @DIR@/@TOP@
} err]} { puts "CELAB-ERROR: $err" }
quit -noprompt
}]
    close $f
    ::celab::main::magic_run $s [file join $magdir gds2mag.log]
    # Magic makes every GDS text a port; the cell's ports are the CDL's pins only
    # (a text on an inner net, e.g. a net name, stays a plain label as in the
    # cell's own .mag)
    set keep [concat [pins $top I] [pins $top O] [pins $top B]]
    set mag [file join $magdir $top.mag]
    set f [open $mag]; set lines [split [read $f] \n]; close $f
    set out {}; set drop 0
    foreach l $lines {
        if {$drop && [regexp {^port } $l]} { set drop 0; continue }
        set drop 0
        if {[regexp {^rlabel \S+ .* (\S+)$} $l -> name] && $name ni $keep} { set drop 1 }
        lappend out $l
    }
    set f [open $mag w]; puts -nonewline $f [join $out \n]; close $f
    return $magdir
}

#-----------------------------------------------------------------------
# row: one result line of a job
#   damage cell check status detail   status: pass (check clean) | fail (check
#   reports a problem) | na (damage does not apply) | missing (check not
#   written) | nomodel (cell lacks the model the check needs) | error
# result: none; prints "ROW\t..." (read by the pool)
#-----------------------------------------------------------------------
proc ::celab::damage::row {damage cell check status detail} {
    puts [join [list ROW $damage $cell $check $status [string map {\n " " \t " "} $detail]] \t]
    flush stdout
}

#-----------------------------------------------------------------------
# job: make one copy (damaged or not) and run its checks
#   damage cell ?args?   damage name (none = baseline), cell, extra args
# result: none; prints ROW lines
#-----------------------------------------------------------------------
proc ::celab::damage::job {damage cell args} {
    variable plan
    set r [root]
    set d [dir $damage $cell]
    file delete -force $d
    file mkdir $d
    set checks [expr {$damage eq "none" ? {drc lvs_klayout lvs_netgen sim} : [dict get $plan $damage]}]
    foreach c $checks {
        if {![check_available $c $cell]} {
            set why [expr {[file exists [check_file $c]] && [string match lib_* $c] ? "no [file tail [lib_file $cell]] in views/" : "check not written yet"}]
            row $damage $cell $c missing "[file tail [check_file $c]]: $why"
            set checks [lsearch -all -inline -not -exact $checks $c]
        }
    }
    if {![llength $checks]} return
    if {$damage in {lefpin libdelay}} {
        foreach c $checks { view_damage $damage $cell $c $d }
        return
    }
    set src [file join $r build gds $cell.gds]
    set gds [file join $d $cell.gds]
    set st [catch {exec $::env(PYTHON_EXE) [file join $r checks damage_gds.py] $damage $src $cell $gds {*}$args 2>@1} out]
    set out [string trim [regsub {\s*child process exited abnormally\s*$} $out ""]]
    if {[regexp {^NA } $out]} {
        foreach c $checks { row $damage $cell $c na [regsub {^NA \S+ \S+: } $out ""] }
        return
    }
    if {$st} {
        foreach c $checks { row $damage $cell $c error "damage_gds.py: $out" }
        return
    }
    set how [regsub {^DAMAGE \S+ \S+: } $out ""]
    set cdl [file join $r cells $cell $cell.cdl]
    set pex ""
    foreach c $checks {
        if {[catch {
            switch -- $c {
                drc {
                    # judged after the pool, in one batched kit DRC (drc_rows)
                    row $damage $cell $c batch [list $gds $how]
                }
                lvs_klayout {
                    set x [::celab::main::lvs_klayout $gds $cdl $cell [file join $d lvs_klayout]]
                    row $damage $cell $c [expr {[dict get $x match] ? "pass" : "fail"}] "$how; [dict get $x reason]"
                }
                lvs_netgen - sim {
                    if {$pex eq ""} {
                        gds2mag $gds $cell [file join $d mag]
                        set e [::celab::main::extract $cell [file join $d ext] [file join $d mag]]
                        set pex [dict get $e pex]; set lvsn [dict get $e lvs]
                    }
                    if {$c eq "lvs_netgen"} {
                        set x [::celab::main::lvs_netgen $lvsn $cdl $cell [file join $d lvs_netgen]]
                        row $damage $cell $c [expr {[dict get $x match] ? "pass" : "fail"}] "$how; [dict get $x reason]"
                    } else {
                        set v [file join $r cells $cell $cell.v]
                        if {![file exists $v]} {
                            row $damage $cell $c nomodel "no Verilog model cells/$cell/$cell.v"
                        } else {
                            set x [::celab::sim::check $cell $pex [file join $d sim] -corners {typ}]
                            set why [dict get $x reason]
                            set st [expr {[dict get $x pass] ? "pass" : "fail"}]
                            # a bench that cannot run (no sequence, model gives x) is not a catch
                            if {!([dict get $x pass]) && ![dict size [dict get $x corners]]} { set st nomodel }
                            row $damage $cell $c $st "$how; $why"
                        }
                    }
                }
            }
        } err]} {
            row $damage $cell $c error $err
        }
    }
}

#-----------------------------------------------------------------------
# drc_rows: the DRC rows the jobs left for the batch ("batch" status with
#       {gds how}), judged in one ::celab::main::drc_batch of all copies
#   rows   pool result rows {damage cell check status detail}
# result: the rows, DRC ones judged: undamaged copy: fail on any error;
#         spacing damage: caught ("fail") only when M1.b is reported
#-----------------------------------------------------------------------
proc ::celab::damage::drc_rows {rows} {
    set jobs {}
    foreach r $rows {
        lassign $r dmg cell chk st det
        if {$st eq "batch"} { lappend jobs [list $dmg.$cell alone [lindex $det 0] $cell] }
    }
    if {![llength $jobs]} { return $rows }
    set b [::celab::main::drc_batch $jobs [file join [root] build damage drc-batch]]
    set out {}
    foreach r $rows {
        lassign $r dmg cell chk st det
        if {$st eq "batch"} {
            set x [dict get $b $dmg.$cell]
            set n [dict get $x count]; set rules [dict get $x rules]
            if {$dmg eq "none"} {
                set r [list $dmg $cell $chk [expr {$n ? "fail" : "pass"}] "$n errors [join $rules ,]"]
            } else {
                set r [list $dmg $cell $chk [expr {"M1.b" in $rules ? "fail" : "pass"}] "[lindex $det 1]; DRC: $n errors [join $rules ,]"]
            }
        }
        lappend out $r
    }
    return $out
}

#-----------------------------------------------------------------------
# view_damage: LEF / Liberty damages; the undamaged view is checked in the
#       same job, so "fail" is printed only when it passes and the damaged fails
#   damage cell check dir
# result: none; prints a ROW line
#-----------------------------------------------------------------------
proc ::celab::damage::view_damage {damage cell check dir} {
    set r [root]
    if {[catch {
        switch -- $check {
            lef_check {
                # the cell's LEF from the project's writer, then one RECT moved
                set good [file join $dir good.lef]
                set bad [file join $dir $cell.lef]
                set head "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
                set mac [::celab::views::lef_macro $cell]
                set f [open $good w]; puts -nonewline $f "$head$mac\nEND LIBRARY\n"; close $f
                set mv [lef_move_pin $mac $cell]
                if {![llength $mv]} { row $damage $cell $check na "no signal pin"; return }
                lassign $mv dmac how
                set f [open $bad w]; puts -nonewline $f "$head$dmac\nEND LIBRARY\n"; close $f
                set gdsdir [file join $r build gds]
                set py [file join $r checks lef_check.py]
                set s0 [catch {exec $::env(PYTHON_EXE) $py $good $gdsdir 2>@1} o0]
                set s1 [catch {exec $::env(PYTHON_EXE) $py $bad $gdsdir 2>@1} o1]
                set l1 [lindex [split [string trim $o1] \n] 0]
                if {$s0} {
                    row $damage $cell $check error "undamaged LEF fails lef_check.py: [string trim $o0]"
                } else {
                    row $damage $cell $check [expr {$s1 ? "fail" : "pass"}] "$how; lef_check: $l1"
                }
            }
            lib_compare - lib_resim {
                set lib [lib_file $cell]
                set f [open $lib]; set text [read $f]; close $f
                set blk [::celab::char::block $text "cell ($cell)"]
                if {$blk eq "" || [string first "cell_rise (" $blk] < 0} {
                    row $damage $cell $check na "no timing arc of $cell in [file tail $lib]"
                    return
                }
                set dd [file join $dir $check]
                file mkdir $dd
                set bad [file join $dd [file tail $lib]]
                set how [lib_halve $text $cell $bad]
                set f [open $bad]; set btext [read $f]; close $f
                set bin [file join $r bin celab]
                if {$check eq "lib_compare"} {
                    # the cell's table regenerated from this tree (the one regeneration
                    # views.test compares too, ::celab::char::regen) against the (damaged) view
                    set regen [::celab::char::regen [::celab::char::view_cells]]
                    set f [open [file join $regen [file tail $lib]]]; set rtext [read $f]; close $f
                    set rb [::celab::char::block $rtext "cell ($cell)"]
                    if {$rb ne $blk} {
                        row $damage $cell $check error "undamaged $cell in [file tail $lib] differs from a regeneration (stale view)"
                    } else {
                        set db [::celab::char::block $btext "cell ($cell)"]
                        row $damage $cell $check [expr {$db ne $rb ? "fail" : "pass"}] "$how; regenerated table [expr {$db ne $rb ? "differs" : "equals"}]"
                    }
                } else {
                    set cn [lindex [regexp -inline {celab13_(\w+)\.lib$} $lib] 1]
                    set s0 [catch {exec [info nameofexecutable] $bin resim -lib [file dirname $lib] -corner $cn $cell 2>@1} o0]
                    set s1 [catch {exec [info nameofexecutable] $bin resim -lib $dd -corner $cn $cell 2>@1} o1]
                    set l1 [lindex [regexp -inline -line {^RESIM worst .*$} $o1] 0]
                    if {$s0} {
                        row $damage $cell $check error "undamaged view fails resim: [lindex [regexp -inline -line {^RESIM worst .*$} $o0] 0]"
                    } else {
                        row $damage $cell $check [expr {$s1 ? "fail" : "pass"}] "$how; $l1"
                    }
                }
            }
            default {
                row $damage $cell $check missing "no driver for $check in damage.tcl yet"
            }
        }
    } err] == 1} {
        row $damage $cell $check error $err
    }
}

#-----------------------------------------------------------------------
# lib_file / lib_halve: the typical-corner Liberty view (of a cell: its own
#       row's, see lib_file's note), and a copy of it with
#       every value of the cell's first cell_rise table halved
#   text cell out   Liberty text, cell, output file
# result: path / description
#-----------------------------------------------------------------------
proc ::celab::damage::lib_file {{cell ""}} {
    # a 3.3 V cell (T(hv_cells)) is only in the Liberty of its own typical corner
    if {$cell ne "" && [::celab::sim::hv $cell]} { return [file join [root] views celab13_[lindex $::celab::char::hv_corners 0].lib] }
    return [file join [root] views celab13_typ_1p20V_25C.lib]
}
proc ::celab::damage::lib_halve {text cell out} {
    set a [string first "cell ($cell)" $text]
    set b [string first "cell_rise (" $text $a]
    set v0 [string first "values (" $text $b]
    set v1 [string first ");" $text $v0]
    set vals [string range $text $v0 $v1]
    set half [regsub -all {[0-9.]+(?:e-?[0-9]+)?} $vals {[format %.6g [expr {\0 / 2.0}]]}]
    set half [subst -nobackslashes -novariables $half]
    set f [open $out w]; puts -nonewline $f [string replace $text $v0 $v1 $half]; close $f
    return "first cell_rise table of $cell halved"
}

#-----------------------------------------------------------------------
# lef_move_pin: move the first RECT of the first signal pin of a MACRO off its
#       shape: by its own width plus T(m1_space) in x (left when that would
#       leave the cell)
#   mac cell   MACRO text, cell name
# result: {text description}, {} when the cell has no signal pin
#-----------------------------------------------------------------------
proc ::celab::damage::lef_move_pin {mac cell} {
    set lines [split $mac \n]
    set pin ""; set sig 0; set w 0
    regexp {SIZE\s+(\S+)\s+BY} $mac -> w
    set i 0
    foreach l $lines {
        if {[regexp {^\s*PIN\s+(\S+)} $l -> p]} { set pin $p; set sig 0 }
        if {$pin ne "" && [regexp {^\s*USE\s+SIGNAL} $l]} { set sig 1 }
        if {$pin ne "" && [regexp {^(\s*RECT\s+)(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $l -> pre x1 y1 x2 y2 post]
            && ($sig || $pin ni {VDD VSS})} {
            set dx [expr {$x2 - $x1 + [::celab::sim::T m1_space]}]
            if {$x2 + $dx > $w} { set dx [expr {-$dx}] }
            set n [format "%s%.3f %.3f %.3f %.3f%s" $pre [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2 $post]
            lset lines $i $n
            return [list [join $lines \n] "pin $pin RECT $x1 $y1 $x2 $y2 moved by [format %.3f $dx] um in x"]
        }
        incr i
    }
    return {}
}

#-----------------------------------------------------------------------
# pool: run jobs N at a time, each a child `tclsh bin/celab damage-job ...`
#   jobs   list of argument lists for damage-job
#   n      jobs at once
# result: list of rows {damage cell check status detail}
#-----------------------------------------------------------------------
proc ::celab::damage::pool {jobs n} {
    variable results {}
    variable running 0
    variable queue $jobs
    variable out
    array unset out
    set bin [file join [root] bin celab]
    while {[llength $queue] || $running} {
        while {$running < $n && [llength $queue]} {
            set j [lindex $queue 0]; set queue [lrange $queue 1 end]
            set ch [open |[list [info nameofexecutable] $bin damage-job {*}$j 2>@1] r]
            fconfigure $ch -blocking 0 -buffering line
            set out($ch) [list $j ""]
            fileevent $ch readable [list ::celab::damage::pool_read $ch]
            incr running
        }
        vwait ::celab::damage::running
    }
    return $results
}
proc ::celab::damage::pool_read {ch} {
    variable out; variable results; variable running
    set chunk [read $ch]
    lset out($ch) 1 "[lindex $out($ch) 1]$chunk"
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set st [catch {close $ch} msg]
    lassign $out($ch) j text
    set got 0
    foreach line [split $text \n] {
        if {[string match "ROW\t*" $line]} {
            lappend results [lrange [split $line \t] 1 end]
            set got 1
        }
    }
    if {!$got} {
        lappend results [list [lindex $j 0] [lindex $j 1] - error "job gave no result: [string range [string trim $text] end-300 end]"]
    }
    unset out($ch)
    incr running -1
}

#-----------------------------------------------------------------------
# run: the whole table
#   cells   cells to damage (default: every cell with a .cdl and a built GDS)
#   n       parallel jobs
# result: dict rows {{damage cell check caught detail} ...} skipped {cell why ...}
#         seconds <s>; caught is yes | no | check missing | not applicable
#-----------------------------------------------------------------------
proc ::celab::damage::run {{cells {}} {n 4}} {
    variable plan
    set r [root]
    set t0 [clock milliseconds]
    if {![llength $cells]} { set cells [::celab::main::cells] }
    set skipped {}
    set use {}
    foreach c $cells {
        if {![file exists [file join $r cells $c $c.cdl]]} { lappend skipped $c "no .cdl"; continue }
        if {![file exists [file join $r build gds $c.gds]]} { lappend skipped $c "not built"; continue }
        lappend use $c
    }
    # jobs: baseline and damages together (the damages are judged after)
    set jobs {}
    foreach c $use {
        lappend jobs [list none $c]
        foreach dmg [dict keys $plan] {
            if {$dmg eq "swap"} {
                set p [swap_pair $c]
                if {![llength $p]} {
                    set why [expr {[llength [pins $c I]] < 2 ? "fewer than two inputs" : "function symmetric in every pair of inputs"}]
                    set na($dmg,$c) $why
                    continue
                }
                lappend jobs [list swap $c {*}[lrange $p 0 1]]
                set swapwhy($c) "[lindex $p 0]<->[lindex $p 1]: [lindex $p 2]"
            } else {
                lappend jobs [list $dmg $c]
            }
        }
    }
    # the Liberty regeneration the libdelay rows compare with, made once
    # before the jobs (they run in parallel and only read it)
    if {[dict exists $plan libdelay] && [check_available lib_compare]} { ::celab::char::regen [::celab::char::view_cells] }
    # the slow DRC jobs first so the pool ends together
    set jobs [concat [lsearch -all -inline -index 0 $jobs spacing] [lsearch -all -inline -index 0 $jobs none] \
                  [lsearch -all -inline -not -regexp -index 0 $jobs {^(spacing|none)$}]]
    set res [drc_rows [pool $jobs $n]]
    foreach row $res {
        lassign $row dmg c chk st det
        set R($dmg,$c,$chk) [list $st $det]
    }
    set rows {}
    foreach c $use {
        # baseline: the cell must be LVS-clean (both LVS) to be damaged at all
        set lvsok 1
        foreach chk {lvs_klayout lvs_netgen} {
            if {![info exists R(none,$c,$chk)] || [lindex $R(none,$c,$chk) 0] ne "pass"} { set lvsok 0 }
        }
        if {!$lvsok} {
            set why {}
            foreach chk {drc lvs_klayout lvs_netgen} {
                if {[info exists R(none,$c,$chk)]} { lappend why "$chk [lindex $R(none,$c,$chk) 0]: [lindex $R(none,$c,$chk) 1]" }
            }
            lappend skipped $c "undamaged copy not LVS-clean ([join $why {; }])"
            continue
        }
        foreach dmg [dict keys $plan] {
            foreach chk [dict get $plan $dmg] {
                if {[info exists na($dmg,$c)]} {
                    lappend rows [list $dmg $c $chk "not applicable" $na($dmg,$c)]
                    continue
                }
                if {$dmg eq "cut" && $chk eq "sim" && [info exists R(cut,$c,sim)]
                        && [string first "pull-up from pull-down separated" [lindex $R(cut,$c,sim) 1]] < 0} {
                    # no single Metal1 cut parts the node's pull-up from its
                    # pull-down (parallel fingers): a drive fault, no logic change
                    lappend rows [list $dmg $c $chk "not applicable" "[lindex $R(cut,$c,sim) 1]: the node still switches; LVS must catch the cut"]
                    continue
                }
                if {$dmg eq "cut" && $chk eq "sim"} {
                    set why [sim_sees_both $c]
                    if {$why ne ""} {
                        lappend rows [list $dmg $c $chk "not applicable" $why]
                        continue
                    }
                }
                if {![info exists R($dmg,$c,$chk)]} {
                    lappend rows [list $dmg $c $chk no "no result"]
                    continue
                }
                lassign $R($dmg,$c,$chk) st det
                if {$dmg eq "swap" && [info exists swapwhy($c)]} { set det "$swapwhy($c); $det" }
                set base [expr {[info exists R(none,$c,$chk)] ? [lindex $R(none,$c,$chk) 0] : "pass"}]
                switch -- $st {
                    fail {
                        if {$base eq "pass"} {
                            set caught yes
                        } else {
                            set caught no
                            set det "undamaged copy fails $chk too ([lindex $R(none,$c,$chk) 1]); $det"
                        }
                    }
                    pass    { set caught no }
                    na      { set caught "not applicable" }
                    missing { set caught "check missing" }
                    nomodel { set caught "no (cell has no model/bench)" }
                    default { set caught "no (error)" }
                }
                lappend rows [list $dmg $c $chk $caught $det]
            }
        }
    }
    return [dict create rows $rows skipped $skipped seconds [expr {([clock milliseconds] - $t0) / 1000.0}] \
                baseline [lmap c $use {list $c [lmap chk {drc lvs_klayout lvs_netgen sim} {
                    expr {[info exists R(none,$c,$chk)] ? [lindex $R(none,$c,$chk) 0] : "-"}}]}]]
}

#-----------------------------------------------------------------------
# table_md: the table as Markdown
#   res   dict from run
# result: text
#-----------------------------------------------------------------------
proc ::celab::damage::table_md {res} {
    variable what
    set md "# Damage table\n\nMade by `tclsh bin/celab damage` (tcl/celab/damage.tcl, checks/damage_gds.py):\n"
    append md "each damage is a scripted edit of a copy of build/gds/<cell>.gds in build/damage/;\n"
    append md "caught = the named check passes on the undamaged copy and fails on the damaged one.\n\n"
    append md "| damage | cell | check | caught | detail |\n|---|---|---|---|---|\n"
    foreach row [dict get $res rows] {
        lassign $row dmg c chk caught det
        append md "| [dict get $what $dmg] | $c | $chk | $caught | [string map {| /} $det] |\n"
    }
    append md "\nUndamaged copies (drc lvs_klayout lvs_netgen sim):\n\n"
    foreach b [dict get $res baseline] { append md "- [lindex $b 0]: [join [lindex $b 1] { }]\n" }
    if {[llength [dict get $res skipped]]} {
        append md "\nNot damaged:\n\n"
        foreach {c why} [dict get $res skipped] { append md "- $c: $why\n" }
    }
    append md [format "\nRun time %.1f s.\n" [dict get $res seconds]]
    return $md
}

#-----------------------------------------------------------------------
# cmd::damage: bin/celab damage ?-j N? ?cell ...?
# result: 0 when every applicable row is caught, 1 otherwise
#-----------------------------------------------------------------------
proc ::celab::cmd::damage {args} {
    set n [::celab::sim::T char_jobs]
    if {[lindex $args 0] eq "-j"} { set n [lindex $args 1]; set args [lrange $args 2 end] }
    set res [::celab::damage::run $args $n]
    set ok 1
    puts [format "%-10s %-18s %-12s %s" damage cell check caught]
    foreach row [dict get $res rows] {
        lassign $row dmg c chk caught det
        puts [format "%-10s %-18s %-12s %s" $dmg $c $chk $caught]
        if {$caught ni {yes "not applicable"}} { set ok 0 }
    }
    foreach {c why} [dict get $res skipped] { puts "skipped $c: $why" }
    puts [format "damage run %.1f s" [dict get $res seconds]]
    set md [::celab::damage::table_md $res]
    set f [open [file join [::celab::damage::root] build damage.md] w]; puts -nonewline $f $md; close $f
    puts "wrote build/damage.md"
    if {!$ok} { error "damage: some rows not caught (see build/damage.md)" }
    return
}

proc ::celab::cmd::damage-job {args} {
    if {[llength $args] < 2} { error "usage: celab damage-job <damage> <cell> ?args?" }
    ::celab::damage::job {*}$args
    return
}

#-----------------------------------------------------------------------
# sim_sees_both: does the cell's simulation bench sample every output at
#       both 0 and 1?  A node cut can only be seen by simulation when the
#       bench samples the value the cut part should have driven; a cell
#       whose bench samples an output at one value only (celab_srpuf_1:
#       Q = Q_N = 1 under reset, the resolved bit is random by design)
#       cannot show a cut there, and LVS is then the check that must catch it.
#   cell   cell name
# result: "" when every output is sampled at 0 and 1, else the reason
#-----------------------------------------------------------------------
proc ::celab::damage::sim_sees_both {cell} {
    set r [root]
    set vfile [file join $r cells $cell $cell.v]
    set seq [file join $r cells $cell bench $cell.seq]
    if {![file exists $seq]} { return "" }   ;# combinational: every vector is sampled
    set model [::celab::sim::vmodel $vfile $cell]
    set outs [dict get $model outputs]
    set s [::celab::sim::read_seq $seq [dict get $model inputs]]
    set exp [::celab::sim::icarus $vfile $cell $model [dict get $s steps] \
                 [file join $r build damage observe $cell]]
    set seen {}
    foreach e $exp smp [dict get $s sample] {
        if {$smp ne "1"} continue   ;# resolved/held steps are not the model's value
        foreach o $outs v $e { dict set seen $o,$v 1 }
    }
    set miss {}
    foreach o $outs {
        foreach v {0 1} { if {![dict exists $seen $o,$v]} { lappend miss "$o=$v" } }
    }
    if {![llength $miss]} { return "" }
    return "the bench never samples [join $miss {, }] (see [file tail $seq]); LVS must catch the cut"
}
