# tcl/celab/main.tcl -- bin/celab subcommands (run in plain tclsh)
#
#   celab build <cell>...          generator -> build/mag, build/gds (Magic)
#   celab extract <cell>           build/ext: netgen-style and parasitic SPICE
#   celab drc <cell>               kit run_drc.py --no_density, build/drc/<cell>
#   celab drc-all [cell...]        the same for every cell in one batched run
#                                  (checks/batchdrc.py), build/drc/batch
#   celab lvs <cell>               kit run_lvs.py and netgen, build/lvs/<cell>
#   celab check <cell>             template check (checks/template_check.py)
#   celab table                    one line per cell: sites, DRC, LVS

namespace eval ::celab::main {
    variable root ""
}
# ngspice is built with OpenMP and sets 2 threads itself (its num_threads
# default, so OMP_NUM_THREADS does not hold it); libgomp's threads spin at
# their barriers. With more runs than cores (the project runs many at once)
# a spinning thread waits out whole time slices: measured, 4 glitch
# setup-time decks on 2 cores ran 6 min of CPU each and had not finished,
# against 4.5 s alone. OMP_THREAD_LIMIT=1 caps every ngspice at one thread
# (results identical to the last digit, measured on the same deck).
set ::env(OMP_THREAD_LIMIT) 1
set ::env(OMP_NUM_THREADS) 1
namespace eval ::celab::main {
    # command prefix for tools with threads of their own (OpenROAD's router
    # stops with DRT-0623 "OMP threading is not working" under the cap, nproc
    # counts 1): the environment without the cap
    variable uncapped {env -u OMP_THREAD_LIMIT -u OMP_NUM_THREADS}
}
namespace eval ::celab::cmd {}   ;# bin/celab subcommands added by the other files

#-----------------------------------------------------------------------
# pdk: the kit folder
# result: $PDK_ROOT/ihp-sg13g2, or an error naming what is missing
#-----------------------------------------------------------------------
proc ::celab::main::pdk {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set: the kit is needed" }
    set p [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $p]} { error "no kit at $p" }
    return $p
}

#-----------------------------------------------------------------------
# cells: every lab cell in cells/
# result: sorted list of cell names
#-----------------------------------------------------------------------
proc ::celab::main::cells {} {
    variable root
    return [lsort [lmap d [glob -nocomplain -type d [file join $root cells celab_*]] {file tail $d}]]
}

#-----------------------------------------------------------------------
# magic_run: run a Tcl script in batch Magic with the kit's rc file
#   script  path of the script
#   log     path of the log to write
# result: Magic's output; an error if Magic failed or printed "CELAB-ERROR"
#-----------------------------------------------------------------------
proc ::celab::main::magic_run {script log} {
    set rc [file join [pdk] libs.tech magic ihp-sg13g2.magicrc]
    set st [catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null >& $log} msg]
    set f [open $log]; set out [read $f]; close $f
    if {[regexp -line {^CELAB-ERROR: (.*)$} $out -> why]} { error $why }
    if {$st} { error "magic failed: $msg (see $log)" }
    return $out
}

#-----------------------------------------------------------------------
# build_script: Magic script text that draws one cell from a generator
#   cell    cell name
#   gen     generator .tcl file defining celab::<cell>::draw
#   outdir  build folder (mag/ and gds/ are written below it)
# result: script text
#-----------------------------------------------------------------------
proc ::celab::main::build_script {cell gen outdir} {
    variable root
    return [string map [list @ROOT@ $root @GEN@ $gen @CELL@ $cell @OUT@ $outdir] {
if {[catch {
    source @ROOT@/tech/celab.tcl
    source @ROOT@/tcl/celab/util.tcl
    source @GEN@
    ::celab::@CELL@::draw
    set psd_p [expr {[info exists ::celab::@CELL@::psd_p] ? $::celab::@CELL@::psd_p : 1}]
    ::celab::util::finish @OUT@/mag @OUT@/gds $psd_p
} err]} { puts "CELAB-ERROR: $err" }
quit -noprompt
}]
}

#-----------------------------------------------------------------------
# build: draw cells from their generators
#   cells   cell names (each cells/<cell>/<cell>.tcl)
# result: none; writes build/mag/<cell>.mag and build/gds/<cell>.gds
#-----------------------------------------------------------------------
proc ::celab::main::build {cells} {
    variable root
    set out [file join $root build]
    file mkdir [file join $out scripts] [file join $out log]
    foreach cell $cells {
        set gen [file join $root cells $cell $cell.tcl]
        if {![file exists $gen]} { error "no generator $gen" }
        set s [file join $out scripts build_$cell.tcl]
        set f [open $s w]; puts $f [build_script $cell $gen $out]; close $f
        magic_run $s [file join $out log build_$cell.log]
        puts "built $out/gds/$cell.gds"
    }
}

#-----------------------------------------------------------------------
# run: dispatch a bin/celab command line
#   r     repository root
#   argv  command words
# result: exit status
#-----------------------------------------------------------------------
proc ::celab::main::run {r argv} {
    variable root $r
    # every other file of the package may add ::celab::cmd::<name> procs
    foreach f [lsort [glob -nocomplain [file join $r tcl celab *.tcl]]] {
        if {[file tail $f] ni {main.tcl util.tcl}} {
            if {[catch {source $f} e]} { puts stderr "celab: [file tail $f] not loaded: $e" }
        }
    }
    set cmd [lindex $argv 0]
    set args [lrange $argv 1 end]
    set rc [catch {
        switch -- $cmd {
            build   { build [expr {[llength $args] ? $args : [cells]}] }
            cells   { puts [join [cells] \n] }
            extract { foreach c $args { puts [extract $c] } }
            drc     { foreach c $args { set ok [cmd_drc $c]; if {!$ok} { return 1 } } }
            drc-all { if {![cmd_drc_all [expr {[llength $args] ? $args : [cells]}]]} { return 1 } }
            lvs     { foreach c $args { set ok [cmd_lvs $c]; if {!$ok} { return 1 } } }
            table   { if {[table [expr {[llength $args] ? $args : [cells]}]]} { return 1 } }
            default {
                # commands added by other files of the package: ::celab::cmd::<name>
                if {[info commands ::celab::cmd::$cmd] eq ""} {
                    error "usage: celab build|extract|drc|lvs|table|[join [lsort [lmap c [info commands ::celab::cmd::*] {namespace tail $c}]] |] ..."
                }
                set st [::celab::cmd::$cmd {*}$args]
                if {[string is integer -strict $st]} { return $st }
            }
        }
    } err opts]
    if {$rc == 2} { return $err }   ;# a command's own exit status
    if {$rc == 1} {
        puts stderr "celab: $err"
        return 1
    }
    return 0
}

#-----------------------------------------------------------------------
# extract: Magic extraction of a built cell
#   cell   cell name (build/mag/<cell>.mag must exist)
#   dir    output folder (default build/ext/<cell>)
# result: dict lvs <netlist for netgen> pex <netlist with parasitic C>
#-----------------------------------------------------------------------
proc ::celab::main::extract {cell {dir ""} {magdir ""}} {
    variable root
    if {$dir eq ""} { set dir [file join $root build ext $cell] }
    if {$magdir eq ""} { set magdir [file join $root build mag] }
    file mkdir $dir
    set s [file join $dir extract.tcl]
    set f [open $s w]
    puts $f [string map [list @MAG@ $magdir @CELL@ $cell @DIR@ $dir] {
if {[catch {
    load @MAG@/@CELL@ -silent
    cd @DIR@
    extract all
    ext2spice lvs
    ext2spice -o @CELL@.spice
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o @CELL@_pex.spice
} err]} { puts "CELAB-ERROR: $err" }
quit -noprompt
}]
    close $f
    magic_run $s [file join $dir extract.log]
    canonical_caps [file join $dir ${cell}_pex.spice]
    return [dict create lvs [file join $dir $cell.spice] pex [file join $dir ${cell}_pex.spice]]
}

#-----------------------------------------------------------------------
# cdl_to_netgen: rewrite a kit-style CDL (M lines, m= ng=) as the X-line
#       SPICE that netgen's ihp-sg13g2 setup compares with Magic's output
#   cdl   input CDL file
#   out   output SPICE file
# result: out
#-----------------------------------------------------------------------
proc ::celab::main::cdl_to_netgen {cdl out} {
    set f [open $cdl]; set text [read $f]; close $f
    set lines {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {[regexp -nocase {^\s*M(\S+)\s+(.*)$} $line -> name rest]} {
            set words {}
            foreach w $rest {
                if {[regexp -nocase {^(ng|m)=} $w]} {
                    if {![regexp -nocase {=1$} $w]} { error "$cdl: $w not supported for netgen" }
                    continue
                }
                lappend words $w
            }
            set line "XM$name [join $words]"
        } elseif {[regexp -nocase {^\s*D(\S+)\s+(\S+)\s+(\S+)\s+(d|dp)antenna\s+(.*)$} $line -> name n1 n2 kind rest]} {
            # antenna diode: as Magic extracts it, an X line with w and l
            # only (the area a = w x l and perimeter p follow from them)
            set words {}
            foreach w $rest {
                if {[regexp -nocase {^m=} $w] && ![regexp -nocase {=1$} $w]} { error "$cdl: $w not supported for netgen" }
                if {[regexp -nocase {^(w|l)=} $w]} { lappend words $w }
            }
            set line "XD$name $n1 $n2 ${kind}antenna [join $words]"
        }
        lappend lines $line
    }
    set f [open $out w]; puts $f [join $lines \n]; close $f
    return $out
}

#-----------------------------------------------------------------------
# drc: the kit's KLayout sign-off DRC (run_drc.py --no_density)
#   gds    layout file
#   top    top cell
#   dir    run folder
# result: dict count <violations> rules <list of rule names> report <lyrdb>
#-----------------------------------------------------------------------
proc ::celab::main::drc {gds top dir} {
    set deck [file join [pdk] libs.tech klayout tech drc run_drc.py]
    foreach attempt {1 2} {
        file delete -force $dir
        file mkdir $dir
        # one process (--mp=1), as checks/kitdrc.py runs it (says why)
        catch {exec $::env(PYTHON_EXE) $deck --path=$gds --topcell=$top --no_density \
                   --mp=1 --run_dir=$dir >& [file join $dir run.log]}
        # a rule table whose process failed is missing from the merged report
        set why [drc_incomplete $dir]
        if {$why eq ""} break
        if {$attempt == 2} { error "DRC run on $gds incomplete twice: $why (see $dir)" }
        puts stderr "DRC run on $gds incomplete ($why): running it again"
    }
    set db [lindex [glob -nocomplain [file join $dir *.lyrdb]] 0]
    if {$db eq ""} { error "DRC did not run on $gds (see $dir/run.log)" }
    set f [open $db]; set x [read $f]; close $f
    set rules {}
    set n 0
    foreach {- r} [regexp -all -inline {<item>\s*<tags>[^<]*</tags>\s*<category>'?([^<']+)'?</category>} $x] {
        incr n
        if {$r ni $rules} { lappend rules $r }
    }
    if {$n == 0} {
        # items are written with tags in some versions, without in others
        foreach {- r} [regexp -all -inline {<item>.*?<category>'?([^<']+)'?</category>} $x] {
            incr n
            if {$r ni $rules} { lappend rules $r }
        }
    }
    return [dict create count $n rules $rules report $db]
}

#-----------------------------------------------------------------------
# drc_incomplete: why a finished run_drc.py run cannot be trusted
#       (checks/kitdrc.py incomplete: a rule table that failed or did not end)
#   dir    run folder
# result: the reason, "" when the run is complete
#-----------------------------------------------------------------------
proc ::celab::main::drc_incomplete {dir} {
    variable root
    if {[catch {exec $::env(PYTHON_EXE) [file join $root checks kitdrc.py] incomplete $dir} out]} {
        return [string trim [regsub {child process exited abnormally} $out ""]]
    }
    return ""
}

#-----------------------------------------------------------------------
# drc_batch: one kit DRC run for many layouts (checks/batchdrc.py), split
#       into at most one run a core (nproc), run at once, each of at
#       least T(drc_batch_min) jobs
#   jobs   list of {name alone|abut gds top} (abut: the cell's abutment
#          array with kit cells)
#   dir    run folder (batch<k>/ under it, result.txt with every job)
# result: dict name -> dict count <n> rules <names> marks <{rule cell x y text}...>
#-----------------------------------------------------------------------
proc ::celab::main::drc_batch {jobs dir} {
    variable root
    if {![info exists ::celab::T(drc_batch_min)]} { source [file join $root tech celab.tcl] }
    file delete -force $dir
    file mkdir $dir
    set n [expr {max(1, min([::celab::main::cores], [llength $jobs] / $::celab::T(drc_batch_min)))}]
    set chans {}
    for {set k 0} {$k < $n} {incr k} {
        set jf [file join $dir jobs$k.txt]
        set f [open $jf w]
        for {set i $k} {$i < [llength $jobs]} {incr i $n} { puts $f [join [lindex $jobs $i]] }
        close $f
        lappend chans [open |[list $::env(PYTHON_EXE) [file join $::celab::main::root checks batchdrc.py] \
                                   $jf [file join $dir batch$k] 2>@1] r]
    }
    set bad {}
    set k 0
    foreach ch $chans {
        set out [read $ch]
        if {[catch {close $ch}] || ![file exists [file join $dir batch$k result.txt]]} {
            lappend bad "batch$k: [lindex [split [string trim $out] \n] end]"
        }
        incr k
    }
    if {[llength $bad]} { error "batched DRC failed: [join $bad {; }]" }
    set all ""
    for {set k 0} {$k < $n} {incr k} {
        set f [open [file join $dir batch$k result.txt]]; append all [read $f]; close $f
    }
    set f [open [file join $dir result.txt] w]; puts -nonewline $f $all; close $f
    return [drc_read [file join $dir result.txt]]
}

#-----------------------------------------------------------------------
# drc_read: a batchdrc.py result file
#   path   result.txt (JOB and MARKER lines)
# result: dict as drc_batch
#-----------------------------------------------------------------------
proc ::celab::main::drc_read {path} {
    set f [open $path]; fconfigure $f -encoding utf-8; set x [read $f]; close $f
    set r [dict create]
    foreach l [split $x \n] {
        if {[regexp {^JOB (\S+) (\d+)} $l -> name n]} {
            dict set r $name [dict create count $n rules {} marks {}]
        } elseif {[regexp {^MARKER (\S+) (\S+) (\S+) (\S+) (\S+) ?(.*)$} $l -> name rule cell mx my text]} {
            dict with r $name {
                if {$rule ni $rules} { lappend rules $rule }
                lappend marks [list $rule $cell $mx $my $text]
            }
        }
    }
    return $r
}

#-----------------------------------------------------------------------
# pool: run commands as child processes, at most n at once
#   cmds   dict key -> command list (stdout and stderr kept together)
#   n      processes at once (default: cores)
# result: dict key -> {status output}; status 0 when the command exited 0
#-----------------------------------------------------------------------
proc ::celab::main::pool {cmds {n ""}} {
    variable pool_res [dict create]
    variable pool_run 0
    if {$n eq ""} { set n [cores] }
    set keys [dict keys $cmds]
    while {[llength $keys] || $pool_run} {
        while {[llength $keys] && $pool_run < $n} {
            set k [lindex $keys 0]; set keys [lrange $keys 1 end]
            set ch [open |[concat [dict get $cmds $k] [list 2>@1]] r]
            fconfigure $ch -blocking 0
            variable pool_out; set pool_out($ch) ""
            incr pool_run
            fileevent $ch readable [list ::celab::main::pool_read $ch $k]
        }
        vwait ::celab::main::pool_run
    }
    return $pool_res
}
proc ::celab::main::pool_read {ch k} {
    variable pool_out; variable pool_res; variable pool_run
    append pool_out($ch) [read $ch]
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        set st [catch {close $ch}]
        dict set pool_res $k [list $st $pool_out($ch)]
        unset pool_out($ch)
        incr pool_run -1
    }
}

#-----------------------------------------------------------------------
# cores: processors this process may use (taskset/affinity aware)
# result: integer >= 1
#-----------------------------------------------------------------------
proc ::celab::main::cores {} {
    # GNU nproc obeys OMP_NUM_THREADS / OMP_THREAD_LIMIT, which this file sets
    # to 1 for ngspice: ask it without them (the cores this process may use)
    if {[catch {exec {*}$::celab::main::uncapped nproc} n] || ![string is integer -strict $n] || $n < 1} { return 1 }
    return $n
}

#-----------------------------------------------------------------------
# lvs_klayout: the kit's KLayout LVS (run_lvs.py) against a CDL
#   gds cdl top dir   layout, reference schematic, top cell, run folder
# result: dict match 0|1 reason <text> report <log>
#-----------------------------------------------------------------------
proc ::celab::main::lvs_klayout {gds cdl top dir} {
    file delete -force $dir
    file mkdir $dir
    set deck [file join [pdk] libs.tech klayout tech lvs run_lvs.py]
    catch {exec $::env(PYTHON_EXE) $deck --layout=$gds --netlist=$cdl --topcell=$top \
               --run_dir=$dir >& [file join $dir run.log]}
    set f [open [file join $dir run.log]]; set x [read $f]; close $f
    set match [regexp {Netlists match} $x]
    set reason [expr {$match ? "netlists match" : "netlists do not match"}]
    if {!$match && [regexp -line {(ERROR.*)$} $x -> e]} { set reason [string trim $e] }
    return [dict create match $match reason $reason report [file join $dir run.log]]
}

#-----------------------------------------------------------------------
# lvs_netgen: Magic extraction compared by netgen with the kit's setup
#   spice  netlist from ext2spice lvs
#   cdl    reference CDL (rewritten to X lines for netgen)
#   top    top cell
#   dir    run folder
# result: dict match 0|1 reason <text> report <file>
#-----------------------------------------------------------------------
proc ::celab::main::lvs_netgen {spice cdl top dir} {
    file mkdir $dir
    set ref [cdl_to_netgen $cdl [file join $dir ${top}_ref.spice]]
    set setup [file join [pdk] libs.tech netgen ihp-sg13g2_setup.tcl]
    set out [file join $dir netgen.out]
    catch {exec netgen -batch lvs "$spice $top" "$ref $top" $setup $out >& [file join $dir netgen.log]}
    set x ""
    if {[file exists $out]} { set f [open $out]; set x [read $f]; close $f }
    # a topology match with property errors (W or L off the kit setup's
    # tolerance) is a mismatch: netgen still prints "Circuits match uniquely"
    set props [regexp {Property errors were found} $x]
    set match [expr {[regexp {Circuits match (uniquely|correctly)} $x] && !$props}]
    set reason [expr {$match ? "circuits match" : ($props ? "device sizes differ (netgen property errors)" : "circuits do not match")}]
    if {!$match && [regexp {Netlists do not match} $x]} { set reason "netlists do not match (devices or nets differ)" }
    if {!$match && [regexp {pin lists are not equivalent|Cell pin lists.*altered} $x]} { append reason "; pins differ" }
    # the property errors themselves (circuit 1 is the layout): which device,
    # which parameter, both values
    set detail {}
    foreach {- dev par a b} [regexp -all -inline {\S+ vs\. \S+?:(\S+?):\n\s*(\w+) circuit1: (\S+)\s+circuit2: (\S+)} $x] {
        if {[string is double -strict $a] && [string is double -strict $b] && $par in {w l}} {
            lappend detail [format "%s %s %.3g um in the layout, %.3g um in the netlist" $dev [string toupper $par] [expr {$a * 1e6}] [expr {$b * 1e6}]]
        } else {
            lappend detail "$dev $par $a in the layout, $b in the netlist"
        }
    }
    return [dict create match $match reason $reason report $out detail $detail]
}

#-----------------------------------------------------------------------
# cmd_drc / cmd_lvs: the make drc-% / lvs-% targets on a built cell
#   (cmd_drc_all: every cell of a list in one batched DRC, for make)
#   cell   cell name
# result: 1 when clean / matched, 0 otherwise; prints one line and writes
#         build/result/<cell>.{drc,lvs}
#-----------------------------------------------------------------------
proc ::celab::main::cmd_drc_all {cells} {
    variable root
    set b [file join $root build]
    set jobs [lmap c $cells { list $c alone [file join $b gds $c.gds] $c }]
    set r [drc_batch $jobs [file join $b drc batch]]
    set ok 1
    foreach c $cells {
        set line "DRC $c [dict get $r $c count] [join [dict get $r $c rules] ,]"
        save_result $c drc $line
        puts $line
        if {[dict get $r $c count]} { set ok 0 }
    }
    return $ok
}
proc ::celab::main::cmd_drc {cell} {
    variable root
    set b [file join $root build]
    set r [drc [file join $b gds $cell.gds] $cell [file join $b drc $cell]]
    set line "DRC $cell [dict get $r count] [join [dict get $r rules] ,]"
    save_result $cell drc $line
    puts $line
    return [expr {[dict get $r count] == 0}]
}
proc ::celab::main::cmd_lvs {cell} {
    variable root
    set b [file join $root build]
    set cdl [file join $root cells $cell $cell.cdl]
    set k [lvs_klayout [file join $b gds $cell.gds] $cdl $cell [file join $b lvs $cell klayout]]
    set e [extract $cell]
    set n [lvs_netgen [dict get $e lvs] $cdl $cell [file join $b lvs $cell netgen]]
    set kl [expr {[dict get $k match] ? "match" : "MISMATCH"}]
    set ng [expr {[dict get $n match] ? "match" : "MISMATCH"}]
    if {[devices $cdl] == 0} {
        # a cell without devices (tap): both engines compare nothing; what can
        # be checked is that the layout has no devices either
        set kx [glob -nocomplain [file join $b lvs $cell klayout *_extracted.cir]]
        set kd [expr {[llength $kx] ? [devices [lindex $kx 0]] : -1}]
        set md [devices [dict get $e lvs]]
        set kl [expr {$kd == 0 ? "n/a(no-devices)" : "MISMATCH"}]
        set ng [expr {$md == 0 ? "n/a(no-devices)" : "MISMATCH"}]
        set line "LVS $cell klayout=$kl netgen=$ng"
        save_result $cell lvs $line
        puts $line
        return [expr {$kd == 0 && $md == 0}]
    }
    set line "LVS $cell klayout=$kl netgen=$ng"
    save_result $cell lvs $line
    puts $line
    return [expr {[dict get $k match] && [dict get $n match]}]
}

#-----------------------------------------------------------------------
# save_result / read_result: one-line results kept in build/result
#   cell kind line
# result: none / the line, or "-" when the check has not run
#-----------------------------------------------------------------------
proc ::celab::main::save_result {cell kind line} {
    variable root
    set d [file join $root build result]
    file mkdir $d
    set f [open [file join $d $cell.$kind] w]; puts $f $line; close $f
}
proc ::celab::main::read_result {cell kind} {
    variable root
    set p [file join $root build result $cell.$kind]
    if {![file exists $p]} { return - }
    set f [open $p]; set x [string trim [read $f]]; close $f
    return $x
}

#-----------------------------------------------------------------------
# sites_of: width of a built cell in sites, read from its GDS boundary
#   gds    layout file
#   top    top cell
# result: number of sites, or an error when the width is off the site grid
#-----------------------------------------------------------------------
proc ::celab::main::sites_of {gds top} {
    variable root
    set w [exec $::env(PYTHON_EXE) [file join $root checks template_check.py] --width $gds $top]
    return $w
}

#-----------------------------------------------------------------------
# table: the summary printed by make
#   cells   cell names
# result: number of cells whose reference did not grade pass (0 = all
#         pass); prints a Markdown table and a verdict, writes build/table.md
#-----------------------------------------------------------------------
proc ::celab::main::table {cells} {
    set bad {}
    variable root
    set out "| cell | sites | DRC | LVS KLayout | LVS netgen | template | sim | grade |\n|---|---|---|---|---|---|---|---|\n"
    foreach c $cells {
        set d [read_result $c drc]
        set drc [expr {$d eq "-" ? "-" : ([lindex $d 2] == 0 ? "clean" : "[lindex $d 2] errors")}]
        set l [read_result $c lvs]
        set kl [expr {$l eq "-" ? "-" : [string map {klayout= ""} [lindex $l 2]]}]
        set ng [expr {$l eq "-" ? "-" : [string map {netgen= ""} [lindex $l 3]]}]
        set t [read_result $c check]
        set sites [expr {$t eq "-" ? "-" : [lindex $t 2]}]
        set tc [expr {$t eq "-" ? "-" : [lindex $t 3]}]
        set s [read_result $c sim]
        set sim [expr {$s eq "-" ? "-" : [lindex $s 2]}]
        set g [read_result $c grade]
        set grade [expr {$g eq "-" ? "-" : [lindex $g 2]}]
        append out "| $c | $sites | $drc | $kl | $ng | $tc | $sim | $grade |\n"
        if {$grade ne "pass"} { lappend bad $c }
    }
    append out "\n[expr {[llength $cells] - [llength $bad]}] of [llength $cells] staff references grade pass"
    append out [expr {[llength $bad] ? ": not [join $bad {, }]\n" : "\n"}]
    file mkdir [file join $root build]
    set f [open [file join $root build table.md] w]; puts -nonewline $f $out; close $f
    puts -nonewline $out
    return [llength $bad]
}

#-----------------------------------------------------------------------
# devices: number of device lines in a netlist: transistors (M... or X...
#          sg13_*) and antenna diodes (D... or X... dantenna/dpantenna)
#   file   CDL or SPICE file
# result: count
#-----------------------------------------------------------------------
proc ::celab::main::devices {file} {
    set f [open $file]; set x [read $f]; close $f
    return [llength [regexp -all -inline -line -nocase {^\s*[MXD]\S*\s.*\m(?:sg13_(?:lv|hv)_[np]mos|dp?antenna)\M} $x]]
}

#-----------------------------------------------------------------------
# canonical_caps: put Magic's parasitic capacitors in one fixed order.
#       Magic writes the same capacitors in an order (and node order) that
#       depends on its hash tables, so two builds of one layout can give
#       netlists that ngspice solves to different last digits; sorted, the
#       same layout always gives the same netlist and the same Liberty.
#   file   ext2spice output with "C<n> a b value" lines
# result: none; the file is rewritten
#-----------------------------------------------------------------------
proc ::celab::main::canonical_caps {file} {
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set caps {}; set out {}; set at -1
    foreach l $lines {
        if {[regexp {^C\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $l -> a b v]} {
            if {$at < 0} { set at [llength $out] }
            lappend caps [list {*}[lsort [list $a $b]] $v]
        } else {
            lappend out $l
        }
    }
    if {$at < 0} return
    set cl {}
    set k 0
    foreach c [lsort -dictionary $caps] { lappend cl [format "C%d %s %s %s" $k {*}$c]; incr k }
    set out [linsert $out $at {*}$cl]
    set f [open $file w]; puts -nonewline $f [join $out \n]; close $f
}
