# tcl/celab/grade.tcl -- the grader (issue 5) as bin/celab subcommands
#
#   celab grade <cell> <file>          grade one submission (.tcl generator, .mag or .gds)
#   celab grade-all <cell> <folder>    grade every file of a folder, a few at once
#
# Each submission is graded in its own scratch folder build/grade/<cell>/<name>/
# (or -out DIR):
# nothing outside it is written.  Steps (the first failing one decides):
#   intake    file type by content (GDS HEADER record, "magic" header, text)
#   build     .tcl: run in a safe child interpreter inside Magic (layout
#             commands only, time and command limits, Magic under a watchdog);
#             .mag: loaded by Magic; .gds: read as it is.  Top cell name and
#             kit cells are checked on the resulting GDS (checks/grade_gds.py)
#   template  shapes, size against a row, pins against the reference's pins,
#             checks/template_check.py
#   drc       kit run_drc.py --no_density on the cell alone
#   abut      the same on the cell abutted with kit cells in N, FS, FN, S rows
#             (both runs one batch, checks/batchdrc.py; grade-all batches a class)
#   lvs       kit run_lvs.py against cells/<cell>/<cell>.cdl, then Magic
#             extraction + netgen, and the extracted ports
#   sim       ::celab::sim::check on the parasitic netlist (tcl/celab/sim.tcl)
#   area      sites against the staff reference, built and measured here
# The last stdout line is "GRADE <cell> fail|pass|pass-smaller sites=<n> ref=<m>".

namespace eval ::celab::cmd {}
namespace eval ::celab::grade {
    # limits of a generator run (a staff generator runs in well under 1 s
    # and a few thousand commands)
    variable gen_seconds 10        ;# wall time of the generator's Tcl in the safe interp
    variable gen_commands 2000000  ;# Tcl commands the generator may run
    variable magic_seconds 60      ;# watchdog on any Magic process of the grader
    variable series_hint_runs 7    ;# KLayout LVS runs at most to find a failed layout's stack order (every subset of 3 series pairs)
    # commands a generator may not call (hidden in the safe interp or removed)
    variable refused {exec open file socket source load unload cd pwd glob exit
        fconfigure encoding interp after vwait update fcopy chan close read gets
        seek tell eof flush fblocked package}
    # Magic commands a generator may call (besides the celab::util helpers)
    variable magic_cmds {box paint erase label port}
    # celab::util helpers a generator may call
    variable util_cmds {rect sites um pin gate dcont pcont wire tie_contacts via1 place begin}
    # the kit's device generators a generator may place with magic::gencell,
    # each with the parameters it may set and their ranges {min max}
    # (the kit's own <device>_check clips values to its rules after this;
    # dantenna's elc/erc/etc/ebc 0 leave the contacts off one side of the
    # substrate ring the generator draws around the diode, e.g. the side laid
    # on the template's tie row, whose contacts stay on the kit's grid)
    variable gencells {
        sg13g2::sg13_lv_nmos {w {0.15 20} l {0.13 10} nf {1 32} m {1 8}
            topc {0 1} botc {0 1} viasrc {0 100} viadrn {0 100} viagate {0 100}
            conn_gates {0 1} doports {0 1} diffcov {0 100} polycov {0 100}
            poverlap {0 1} doverlap {0 1} full_metal {0 1} ccols {1 4}}
        sg13g2::sg13_lv_pmos {w {0.15 20} l {0.13 10} nf {1 32} m {1 8}
            topc {0 1} botc {0 1} viasrc {0 100} viadrn {0 100} viagate {0 100}
            conn_gates {0 1} doports {0 1} diffcov {0 100} polycov {0 100}
            poverlap {0 1} doverlap {0 1} full_metal {0 1} ccols {1 4}}
        sg13g2::dantenna {w {0.45 10} l {0.45 10} nx {1 8} ny {1 8}
            doports {0 1} vias {0 1} elc {0 1} erc {0 1} etc {0 1} ebc {0 1}}
    }
    # the kit's thick-oxide generators, allowed only in a cell of the 3.3 V
    # template (T(hv_cells)), which may not place the 1.2 V devices:
    # l from Gat.a3 (NFET 0.45) / Gat.a4 (PFET 0.40)
    variable gencells_hv {
        sg13g2::sg13_hv_nmos {w {0.15 20} l {0.45 10} nf {1 32} m {1 8}
            topc {0 1} botc {0 1} viasrc {0 100} viadrn {0 100} viagate {0 100}
            conn_gates {0 1} doports {0 1} diffcov {0 100} polycov {0 100}
            poverlap {0 1} doverlap {0 1} full_metal {0 1} ccols {1 4}}
        sg13g2::sg13_hv_pmos {w {0.15 20} l {0.40 10} nf {1 32} m {1 8}
            topc {0 1} botc {0 1} viasrc {0 100} viadrn {0 100} viagate {0 100}
            conn_gates {0 1} doports {0 1} diffcov {0 100} polycov {0 100}
            poverlap {0 1} doverlap {0 1} full_metal {0 1} ccols {1 4}}
    }
    variable gencell_max 400       ;# devices one generator may place
}

#-----------------------------------------------------------------------
# gencell_rules: the device generators a cell's submission may place
#   cell   cell name
# result: dict generator -> {parameter {min max} ...}: the 1.2 V devices and
#         dantenna, or for a cell of T(hv_cells) the thick-oxide devices and
#         dantenna
#-----------------------------------------------------------------------
proc ::celab::grade::gencell_rules {cell} {
    variable gencells
    variable gencells_hv
    if {![info exists ::celab::T(hv_cells)]} { source [file join $::celab::main::root tech celab.tcl] }
    if {$cell ni $::celab::T(hv_cells)} { return $gencells }
    return [dict merge $gencells_hv [dict filter $gencells key sg13g2::dantenna]]
}

#-----------------------------------------------------------------------
# kitgds: the kit's standard-cell GDS (read only, to recognise kit cells)
# result: path
#-----------------------------------------------------------------------
proc ::celab::grade::kitgds {} {
    return [file join [::celab::main::pdk] libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
}

#-----------------------------------------------------------------------
# slurp / spit: read or write a whole file
#   path    file;  text  content
# result: the content / none
#-----------------------------------------------------------------------
proc ::celab::grade::slurp {path {binary 0}} {
    set f [open $path]
    if {$binary} { fconfigure $f -translation binary }
    set x [read $f]; close $f
    return $x
}
proc ::celab::grade::spit {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
}

#-----------------------------------------------------------------------
# intake: type of a submission by content, checked against its extension
#   path   submitted file
# result: dict ok 0|1 type tcl|mag|gds reason <one line>
#-----------------------------------------------------------------------
proc ::celab::grade::intake {path} {
    set ext [string tolower [string trimleft [file extension $path] .]]
    if {$ext ni {tcl mag gds}} {
        return [dict create ok 0 type - reason "extension .$ext: submit a .tcl generator, a .mag or a .gds"]
    }
    if {![file isfile $path]} { return [dict create ok 0 type - reason "not a file"] }
    set size [file size $path]
    if {$size == 0} { return [dict create ok 0 type - reason "empty file"] }
    set f [open $path rb]; set head [read $f 4096]; close $f
    # GDSII: first record is HEADER: length 6, record type 0x00, data type 0x02
    set kind text
    if {[string length $head] >= 4} {
        binary scan $head SuSu len rec
        if {$len == 6 && $rec == 0x0002} { set kind gds }
    }
    if {$kind ne "gds"} {
        if {[string first \x00 $head] >= 0 || ![regexp {^[\t\n\r\x20-\x7e\x80-\xff]*$} $head]} {
            set kind binary
        } elseif {[regexp {^magic\s} $head]} {
            set kind mag
        } else {
            set kind tcl
        }
    }
    set what [dict create gds "a GDS (starts with a GDS HEADER record)" \
                  mag "a Magic layout (starts with \"magic\")" tcl "text (Tcl)" \
                  binary "binary data that is not GDS"]
    if {$kind ne $ext} {
        return [dict create ok 0 type $kind \
                    reason "file type: .$ext file but the content is [dict get $what $kind]"]
    }
    return [dict create ok 1 type $kind reason "[dict get $what $kind], $size bytes"]
}

#-----------------------------------------------------------------------
# magic: run a Magic script in batch under a watchdog, in a folder
#   script  script path (it should cd where it writes)
#   log     log path
#   secs    watchdog seconds
# result: dict ok 0|1 reason <text> out <log text>; ok 0 when Magic failed,
#         timed out or printed "CELAB-ERROR: <why>"
#-----------------------------------------------------------------------
proc ::celab::grade::magic {script log {secs ""}} {
    variable magic_seconds
    if {$secs eq ""} { set secs $magic_seconds }
    set rc [file join [::celab::main::pdk] libs.tech magic ihp-sg13g2.magicrc]
    set st [catch {exec timeout -k 5 $secs magic -dnull -noconsole -rcfile $rc $script </dev/null >& $log} msg opt]
    set out [expr {[file exists $log] ? [slurp $log] : ""}]
    if {[regexp -line {^CELAB-ERROR: (.*)$} $out -> why]} {
        return [dict create ok 0 reason $why out $out]
    }
    if {$st} {
        set code [lindex [dict get $opt -errorcode] 2]
        if {[lindex [dict get $opt -errorcode] 0] eq "CHILDSTATUS" && $code in {124 137}} {
            return [dict create ok 0 reason "time limit: Magic ran more than $secs s and was stopped" out $out]
        }
        return [dict create ok 0 reason "Magic failed: [lindex [split $msg \n] 0]" out $out]
    }
    if {![regexp -line {^CELAB-OK} $out]} {
        return [dict create ok 0 reason "Magic stopped before the end of its script (see [file tail $log])" out $out]
    }
    return [dict create ok 1 reason "" out $out]
}

#-----------------------------------------------------------------------
# safe_build_script: Magic script that runs a submitted generator in a
#       safe child interpreter and writes <dir>/mag/<cell>.mag, <dir>/gds/<cell>.gds
#   cell   expected cell name
#   src    the submitted .tcl (read as text by Magic's own interpreter)
#   dir    scratch folder (Magic works there)
# result: script text
#-----------------------------------------------------------------------
proc ::celab::grade::safe_build_script {cell src dir} {
    variable gen_seconds
    variable gen_commands
    variable refused
    variable magic_cmds
    variable util_cmds
    variable gencell_max
    set gencells [gencell_rules $cell]
    set root $::celab::main::root
    set allowed "[join $magic_cmds {, }], magic::gencell ([join [dict keys $gencells] {, }]), celab::util::{[join $util_cmds {, }]} and Tcl's safe core"
    return [string map [list @ROOT@ $root @SRC@ $src @DIR@ $dir @CELL@ $cell \
        @SECS@ $gen_seconds @CMDS@ $gen_commands @REFUSED@ $refused \
        @MAGIC@ $magic_cmds @UTIL@ $util_cmds @GENCELLS@ [list $gencells] \
        @GENMAX@ $gencell_max @ALLOWED@ [list $allowed]] {
# grader build: a submitted generator in a safe interpreter (written by tcl/celab/grade.tcl)
proc ::grade_fail {why} { puts "CELAB-ERROR: $why"; quit -noprompt }
if {[catch {
    cd @DIR@
    source @ROOT@/tech/celab.tcl
    source @ROOT@/tcl/celab/util.tcl
    set f [open @SRC@]; set ::grade_text [read $f]; close $f
} err]} { ::grade_fail "grader: $err" }
set ::grade_began 0
set ::grade_allowed @ALLOWED@
# begin: only the expected cell may be opened, once per run
proc ::grade_begin {want name nsites {ties 1}} {
    if {$name ne $want} { error "CELAB-TOP: top cell is named \"$name\", expected \"$want\"" }
    if {![string is integer -strict $nsites] || $nsites < 1 || $nsites > 200} {
        error "CELAB-TOP: begin $name with \"$nsites\" sites (a whole number 1..200)"
    }
    set ::grade_began 1
    return [::celab::util::begin $name $nsites $ties]
}
proc ::grade_magic {cmd args} { return [$cmd {*}$args] }
# magic::gencell: only the kit's device generators, known parameters in range
set ::grade_devices 0
proc ::grade_gencell {gen {inst ""} args} {
    set rules @GENCELLS@
    set gen [string trimleft $gen :]
    if {![dict exists $rules $gen]} {
        error "CELAB-TOP: refused: magic::gencell $gen is not allowed in a submission (allowed: [join [dict keys $rules] {, }])"
    }
    if {!$::grade_began} { error "CELAB-TOP: magic::gencell before ::celab::util::begin" }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]{0,31}$} $inst]} {
        error "CELAB-TOP: magic::gencell $gen: instance name \"$inst\" (letters, digits, _; up to 32)"
    }
    if {[instance list exists $inst] ne ""} { error "CELAB-TOP: magic::gencell: instance $inst exists already" }
    if {[llength $args] % 2} { error "CELAB-TOP: magic::gencell $gen $inst: parameters must be name value pairs" }
    foreach {k v} $args {
        if {![dict exists $rules $gen $k]} {
            error "CELAB-TOP: magic::gencell $gen: parameter \"$k\" is not allowed (allowed: [join [dict keys [dict get $rules $gen]] {, }])"
        }
        lassign [dict get $rules $gen $k] lo hi
        if {![string is double -strict $v] || $v < $lo || $v > $hi} {
            error "CELAB-TOP: magic::gencell $gen: $k \"$v\" is not a number in $lo..$hi"
        }
    }
    if {[incr ::grade_devices] > @GENMAX@} { error "CELAB-TOP: more than @GENMAX@ devices placed" }
    magic::gencell sg13g2::[namespace tail $gen] $inst {*}$args
    if {[instance list exists $inst] eq ""} {
        # Magic puts a new device at the box, and refuses ("Can't place a
        # cell on an exact copy of itself") when a device of the same
        # parameters already sits there: after "place A", the box is on A,
        # so a second device of A's parameters was never made.  Make it
        # again beside the cell; the generator's place moves it.
        select top cell
        lassign [box values] bx1 by1 bx2 by2
        select clear
        set gx [format %.3fum [expr {$bx2 + 10.0}]]
        set gy [format %.3fum $by1]
        box values $gx $gy $gx $gy
        magic::gencell sg13g2::[namespace tail $gen] $inst {*}$args
    }
    if {[instance list exists $inst] eq ""} { error "CELAB-TOP: magic::gencell $gen $inst placed nothing" }
    return 0
}
proc ::grade_puts {args} { puts "GEN: [string map {\n " " \r " "} [lindex $args end]]" }
set c [interp create -safe]
foreach cmd {@REFUSED@} {
    if {$cmd in [$c eval {info commands}]} {
        if {[catch {interp hide $c $cmd}]} { $c eval [list rename $cmd {}] }
    }
}
$c eval {namespace eval ::celab { variable T }}
$c eval [list array set ::celab::T [array get ::celab::T]]
$c eval {namespace eval ::celab::util { namespace export * }}
foreach p {@UTIL@} {
    if {$p eq "begin"} {
        interp alias $c ::celab::util::begin {} ::grade_begin @CELL@
    } else {
        interp alias $c ::celab::util::$p {} ::celab::util::$p
    }
}
foreach m {@MAGIC@} { interp alias $c $m {} ::grade_magic $m }
$c eval {namespace eval ::magic {}}
interp alias $c ::magic::gencell {} ::grade_gencell
interp alias $c puts {} ::grade_puts
interp limit $c commands -value @CMDS@
interp limit $c time -seconds [expr {[::tcl::clock::seconds] + @SECS@}]
proc ::grade_why {err} {
    set line [lindex [split $err \n] 0]
    if {[regexp {^CELAB-TOP: (.*)$} $line -> w]} { return $w }
    if {[regexp {^invalid command name "([^"]+)"} $line -> cmd]} {
        return "refused: [string trimleft $cmd :] is not allowed in a submission (allowed: $::grade_allowed)"
    }
    if {[string match "*time limit exceeded*" $line] || [string match "*limit exceeded*" $line]} {
        return "time limit: the generator ran more than @SECS@ s or @CMDS@ commands and was stopped"
    }
    return "Tcl error in the generator: $line"
}
if {[catch {$c eval $::grade_text} err]} { ::grade_fail [::grade_why $err] }
if {[catch {$c eval {info commands ::celab::@CELL@::draw}} have] || $have eq ""} {
    ::grade_fail "no proc ::celab::@CELL@::draw: wrong cell or namespace name"
}
if {[catch {$c eval {::celab::@CELL@::draw}} err]} { ::grade_fail [::grade_why $err] }
if {!$::grade_began} { ::grade_fail "empty cell: draw never called ::celab::util::begin @CELL@" }
set psd_p 1
if {![catch {$c eval {set ::celab::@CELL@::psd_p}} v]} {
    if {![string is boolean -strict $v]} { ::grade_fail "psd_p is \"$v\", not 0 or 1" }
    set psd_p [expr {$v ? 1 : 0}]
}
interp delete $c
if {[catch {::celab::util::finish @DIR@/mag @DIR@/gds $psd_p} err]} { ::grade_fail "finish: $err" }
puts "CELAB-OK"
quit -noprompt
}]
}

#-----------------------------------------------------------------------
# ref_build_script: Magic script that builds the staff reference of a cell
#       into <dir>/mag and <dir>/gds as a student's file is built: a copy of
#       cells/<cell>/<cell>.tcl in <dir>/src, run in the safe interpreter
#   cell dir
# result: script text (safe_build_script on the copy)
#-----------------------------------------------------------------------
proc ::celab::grade::ref_build_script {cell dir} {
    set gen [file join $::celab::main::root cells $cell $cell.tcl]
    file mkdir [file join $dir src]
    set copy [file join $dir src $cell.tcl]
    file copy -force $gen $copy
    return [safe_build_script $cell $copy $dir]
}

#-----------------------------------------------------------------------
# mag_script / gds_script: Magic scripts for submitted .mag and .gds files
#   cell   cell name;  dir  scratch folder
# result: script text; .mag: <dir>/mag/<cell>.mag -> <dir>/gds/<cell>.gds,
#         its kit device subcells (<dir>/in/gencells.txt, written by
#         mag_outside) made again by the kit's generator from their
#         parameters, checked as in a generator, then flattened;
#         .gds: <dir>/gds/<cell>.gds -> <dir>/mag/*.mag (for extraction)
#-----------------------------------------------------------------------
proc ::celab::grade::mag_script {cell dir} {
    set gencells [gencell_rules $cell]
    return [string map [list @DIR@ $dir @CELL@ $cell @GENCELLS@ [list $gencells]] {
proc ::grade_subcells {list} {
    set rules @GENCELLS@
    load grade_devices -silent
    foreach {sub type params} $list {
        set defaults [sg13g2::${type}_defaults]
        foreach {k v} $params {
            if {[dict exists $rules sg13g2::$type $k]} {
                lassign [dict get $rules sg13g2::$type $k] lo hi
                if {![string is double -strict $v] || $v < $lo || $v > $hi} {
                    error "subcell $sub: $k \"$v\" is not a number in $lo..$hi"
                }
            } elseif {![dict exists $defaults $k] || [dict get $defaults $k] ne $v} {
                error "subcell $sub: parameter $k \"$v\" may not be changed (allowed: [join [dict keys [dict get $rules sg13g2::$type]] {, }])"
            }
        }
        box values 0 0 0 0
        magic::gencell_create $type sg13g2 $params
        if {[cellname list exists $sub] ne $sub} {
            error "subcell $sub: the kit generator makes another cell from its parameters (the subcell was edited or renamed)"
        }
    }
}
if {[catch {
    cd @DIR@/mag
    set f @DIR@/in/gencells.txt
    if {[file exists $f]} {
        set h [open $f]; set list [read $h]; close $h
        ::grade_subcells $list
    }
    load @CELL@ -silent
    if {[lindex [cellname list filepath @CELL@] 0] eq ""} { error "cell @CELL@ not loaded" }
    set subs [cellname list childinst @CELL@]
    foreach inst $subs { flatten -doinplace $inst }
    gds write @DIR@/gds/@CELL@.gds
    # the flat cell for the extraction
    if {[llength $subs]} { writeall force @CELL@ }
} err]} { puts "CELAB-ERROR: Magic could not read the .mag: [lindex [split $err \n] 0]" }
puts CELAB-OK
quit -noprompt
}]
}
proc ::celab::grade::gds_script {cell dir} {
    return [string map [list @DIR@ $dir @CELL@ $cell] {
if {[catch {
    cd @DIR@/mag
    gds readonly false
    gds read @DIR@/gds/@CELL@.gds
    load @CELL@ -silent
    writeall force
} err]} { puts "CELAB-ERROR: Magic could not read the GDS: [lindex [split $err \n] 0]" }
puts CELAB-OK
quit -noprompt
}]
}

#-----------------------------------------------------------------------
# mag_outside: a submitted .mag that would make Magic read other files.
#       Subcells may only be the kit's device generator cells (magic::gencell
#       sg13g2::...): each must be handed in beside the .mag as Magic saved
#       it (<sub>.mag with its gencell, library and parameters properties);
#       only those properties are read, the grader makes the subcell again
#   path   the scratch copy of the .mag (its use lines are rewritten
#          without paths; <dir of path>/gencells.txt lists the subcells)
#   orig   the submitted .mag (its folder holds the subcells)
# result: reason text, or "" when the file may be read
#-----------------------------------------------------------------------
proc ::celab::grade::mag_outside {path {orig ""} {cell ""}} {
    set gencells [gencell_rules $cell]
    set x [slurp $path]
    if {[regexp -line {^string\s+(GDS_FILE|GDS_START|GDS_END)\s} $x -> p]} {
        return "the .mag carries a $p property (it would copy another GDS file)"
    }
    set list {}
    set out {}
    foreach line [split $x \n] {
        if {[regexp {^use\s+(\S+)\s+(\S+)} $line -> sub inst]} {
            set kinds [lmap g [dict keys $gencells] { namespace tail $g }]
            if {![regexp {^([a-z0-9_]+)_[A-Z0-9]+$} $sub -> type] || $type ni $kinds} {
                return "the .mag uses subcell \"$sub\": only the kit's device generators ([join $kinds {, }], placed by magic::gencell) may be subcells; draw the rest in the cell"
            }
            set sf [file join [file dirname $orig] $sub.mag]
            if {$orig eq "" || ![file isfile $sf]} {
                return "the .mag uses device subcell \"$sub\": hand in $sub.mag beside it (Magic's writeall saves it)"
            }
            set y [slurp $sf]
            if {![regexp -line "^string gencell $type\$" $y] || ![regexp -line {^string library sg13g2$} $y]
                    || ![regexp -line {^string parameters (.*)$} $y -> params]} {
                return "subcell $sub.mag is not a kit device generator cell (no gencell $type / library sg13g2 / parameters properties)"
            }
            if {[catch {dict size $params}]} { return "subcell $sub.mag: its parameters are not name value pairs" }
            if {$sub ni $list} { lappend list $sub $type $params }
            set line "use $sub $inst"
        }
        lappend out $line
    }
    spit $path [join $out \n]
    if {[llength $list]} { spit [file join [file dirname $path] gencells.txt] $list }
    return ""
}

#-----------------------------------------------------------------------
# gds_facts: checks/grade_gds.py on a GDS
#   gds top
# result: dict cells tops kit(list of "cell why") shapes bbox boundary pins,
#         or dict error <text> when the file cannot be read
#-----------------------------------------------------------------------
proc ::celab::grade::gds_facts {gds top} {
    set py [file join $::celab::main::root checks grade_gds.py]
    set st [catch {exec $::env(PYTHON_EXE) $py $gds $top [kitgds] 2>@1} out]
    set d [dict create cells {} tops {} kit {} shapes 0 bbox - boundary - pins {}]
    foreach line [split $out \n] {
        set w [lindex $line 0]
        set rest [string trim [string range $line [string length $w] end]]
        switch -- $w {
            CELLS { dict set d cells $rest }
            TOPS { dict set d tops $rest }
            KIT { dict lappend d kit $rest }
            SHAPES { dict set d shapes $rest }
            BBOX { dict set d bbox $rest }
            BOUNDARY { dict set d boundary $rest }
            PINS { dict set d pins $rest }
            ERROR { dict set d error $rest }
        }
    }
    if {$st && ![dict exists $d error]} { dict set d error "grade_gds.py failed: [lindex [split $out \n] end]" }
    return $d
}

#-----------------------------------------------------------------------
# ref_pins: the reference's pins, from the .SUBCKT line of the cell's CDL
#   cell     cell name
#   refgds   the staff reference's GDS (used when there is no CDL)
# result: list of pin names
#-----------------------------------------------------------------------
proc ::celab::grade::ref_pins {cell refgds} {
    set cdl [file join $::celab::main::root cells $cell $cell.cdl]
    if {[file exists $cdl]} {
        set x [string map [list "\n+" " "] [slurp $cdl]]
        if {[regexp -nocase -line "^\\s*\\.SUBCKT\\s+$cell\\s+(.*)\$" $x -> pins]} {
            return [lsearch -all -inline -not -regexp $pins {=}]
        }
    }
    return [dict get [gds_facts $refgds $cell] pins]
}

#-----------------------------------------------------------------------
# ref_cdl: the reference netlist for LVS
#   cell dir   cell name, scratch folder
#   pins       the reference's pins (used when the cell has no CDL)
# result: dict path <cdl> devices <count> note <text>
#-----------------------------------------------------------------------
proc ::celab::grade::ref_cdl {cell dir pins} {
    set cdl [file join $::celab::main::root cells $cell $cell.cdl]
    set note ""
    if {![file exists $cdl]} {
        # no CDL: a cell without devices (tap, fill): the reference is its pins only
        set cdl [file join $dir lvs ${cell}_pins.cdl]
        file mkdir [file dirname $cdl]
        spit $cdl "* $cell: no cells/$cell/$cell.cdl; pins of the staff reference, no devices\n.SUBCKT $cell [join $pins]\n.ENDS\n"
        set note "no cells/$cell/$cell.cdl: reference = pins only"
    }
    set n [llength [regexp -all -inline -nocase -line {^\s*[MXRCDQ]\S*\s} [slurp $cdl]]]
    return [dict create path $cdl devices $n note $note]
}

#-----------------------------------------------------------------------
# spice_ports: ports and device count of a Magic ext2spice netlist
#   path  netlist;  cell  subcircuit
# result: dict ports <list> devices <n>
#-----------------------------------------------------------------------
proc ::celab::grade::spice_ports {path cell} {
    set x [string map [list "\n+" " "] [slurp $path]]
    set ports {}
    regexp -nocase -line "^\\.subckt\\s+$cell\\s*(.*)\$" $x -> ports
    set n [llength [regexp -all -inline -nocase -line {^\s*[MXRCDQ]\S*\s} $x]]
    return [dict create ports [lsearch -all -inline -not -regexp $ports {=}] devices $n]
}

#-----------------------------------------------------------------------
# device_nodes: the nets on a device terminal in a SPICE or CDL netlist
#   text  netlist text (M, X and D lines; continuation lines joined)
# result: list of net names (with repeats)
#-----------------------------------------------------------------------
proc ::celab::grade::device_nodes {text} {
    set used {}
    foreach l [split [string map [list "\n+" " "] $text] \n] {
        if {![regexp -nocase {^\s*[MXD]\S*\s+(.*)$} $l -> rest]} { continue }
        # terminals: the words before the first name=value, less the model
        set nodes {}
        foreach w [regexp -all -inline {\S+} $rest] { if {[string first = $w] >= 0} { break }; lappend nodes $w }
        lappend used {*}[lrange $nodes 0 end-1]
    }
    return $used
}

#-----------------------------------------------------------------------
# unwired_pins: the ports of an extracted netlist that are on no device
#       terminal while the reference wires them to one (a pin pad left
#       unconnected: its label makes it a port of its own, so no port is
#       missing, yet nothing is wired to it)
#   path  Magic's extracted SPICE;  cell  its subcircuit;  ref  reference CDL
# result: port names, in port order
#-----------------------------------------------------------------------
proc ::celab::grade::unwired_pins {path cell ref} {
    set used [device_nodes [slurp $path]]
    set want [device_nodes [slurp $ref]]
    return [lmap p [dict get [spice_ports $path $cell] ports] {
        expr {$p in $used || $p ni $want ? [continue] : $p}
    }]
}

#-----------------------------------------------------------------------
# step bookkeeping: each step is a row {check result reason figures}
#-----------------------------------------------------------------------
proc ::celab::grade::row {check result reason {figures ""}} {
    upvar 1 rows rows
    lappend rows [list $check $result $reason $figures]
    return [expr {$result in {pass pass-smaller}}]
}
proc ::celab::grade::ms {t0} { return [format "%.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]] }

#-----------------------------------------------------------------------
# grade: grade one submission, as a list of named steps
#   cell   lab cell name (cells/<cell>/ holds the staff reference)
#   path   submitted file
#   opts   -out DIR     scratch folder (default build/grade/<cell>/<file name>)
#          -upto STEP   stop before STEP, state saved in DIR/state.tcl
#                       (grade-all: every submission up to drc, one batched
#                       DRC for all, then -resume)
#          -resume      continue from DIR/state.tcl
# result: dict grade fail|pass|pass-smaller sites <n|-> ref <m|-> rows <table>
#         dir <scratch folder> first <first failing check or ""> ...; writes
#         <dir>/report.md (and <dir>/<cell>.png); with -upto: the state dict
#-----------------------------------------------------------------------
proc ::celab::grade::grade {cell path args} {
    variable steps
    set o [dict merge {-out "" -upto "" -resume 0} $args]
    if {![info exists ::celab::T(row_h)]} { source [file join $::celab::main::root tech celab.tcl] }
    if {[dict get $o -resume]} {
        set st [slurp [file join [dict get $o -out] state.tcl]]
    } else {
        set st [start $cell $path [dict get $o -out]]
    }
    foreach s $steps {
        if {$s in [dict get $st done]} { continue }
        if {$s eq [dict get $o -upto]} {
            spit [file join [dict get $st dir] state.tcl] $st
            return $st
        }
        if {[dict get $st failed] ne ""} {
            set r [list $s skipped "skipped (earlier failure)" [expr {$s eq "area" ? "ref=[dict get $st refsites]" : ""}]]
        } else {
            set t0 [clock milliseconds]
            set r [step_$s st]
            lset r 3 [string trimleft "[lindex $r 3]; [ms $t0]" "; "]
            if {[lindex $r 1] in {fail "not available"}} { dict set st failed $s }
        }
        dict lappend st rows $r
        dict lappend st done $s
    }
    return [finish st]
}
# the steps in order; step_<name> {stVar} returns the step's row
namespace eval ::celab::grade { variable steps {intake build template drc abut lvs sim area} }

#-----------------------------------------------------------------------
# start: the scratch folder and the staff reference, built and measured
#   cell path   as grade;  out  scratch folder or ""
# result: the state dict every step reads and adds to
#-----------------------------------------------------------------------
proc ::celab::grade::start {cell path out} {
    set root $::celab::main::root
    if {![file exists [file join $root cells $cell $cell.tcl]]} {
        error "no staff reference cells/$cell/$cell.tcl"
    }
    set path [file normalize $path]
    regsub -all {[^A-Za-z0-9_.-]} [file tail $path] _ name
    set dir [expr {$out eq "" ? [file join $root build grade $cell $name] : [file normalize $out]}]
    file delete -force $dir
    foreach d {in mag gds ref log} { file mkdir [file join $dir $d] }
    set t0 [clock milliseconds]
    set rs [file join $dir ref build.tcl]
    spit $rs [ref_build_script $cell [file join $dir ref]]
    set r [magic $rs [file join $dir ref build.log]]
    if {![dict get $r ok]} { error "staff reference $cell does not build: [dict get $r reason]" }
    set refgds [file join $dir ref gds $cell.gds]
    return [dict create cell $cell path $path name $name dir $dir rows {} done {} failed "" \
        sites - refsites [::celab::main::sites_of $refgds $cell] refpins [ref_pins $cell $refgds] \
        reftime [ms $t0] T0 [clock milliseconds] type - facts {} gds [file join $dir gds $cell.gds] pex ""]
}

#-----------------------------------------------------------------------
# step_intake: the file's type by content, checked against its extension
# result: row {intake pass|fail reason figures}
#-----------------------------------------------------------------------
proc ::celab::grade::step_intake {stv} {
    upvar 1 $stv st
    set in [intake [dict get $st path]]
    dict set st type [dict get $in type]
    return [list intake [expr {[dict get $in ok] ? "pass" : "fail"}] [dict get $in reason] [file tail [dict get $st path]]]
}

#-----------------------------------------------------------------------
# step_build: the submission to <dir>/gds/<cell>.gds (and a Magic copy for
#       the extraction); the GDS facts (top cell, kit cells) are checked
# result: row {build pass|fail reason figures}
#-----------------------------------------------------------------------
proc ::celab::grade::step_build {stv} {
    upvar 1 $stv st
    dict with st {}
    set copy [file join $dir in $name]
    file copy -force $path $copy
    set why ""
    switch -- $type {
        tcl {
            # every generator, the staff reference's too, from its copy in
            # the safe interpreter
            set s [file join $dir log build.tcl]
            spit $s [safe_build_script $cell $copy $dir]
            set r [magic $s [file join $dir log build.log]]
            if {![dict get $r ok]} { set why [dict get $r reason] }
        }
        mag {
            set why [mag_outside $copy $path $cell]
            if {$why eq ""} {
                file copy -force $copy [file join $dir mag $cell.mag]
                set s [file join $dir log build.tcl]
                spit $s [mag_script $cell $dir]
                set r [magic $s [file join $dir log build.log]]
                if {![dict get $r ok]} { set why [dict get $r reason] }
            }
        }
        gds { file copy -force $copy $gds }
    }
    if {$why eq "" && ![file exists $gds]} { set why "no GDS was written" }
    if {$why eq ""} {
        dict set st facts [set facts [gds_facts $gds $cell]]
        set why [facts_why $facts $cell]
    }
    if {$why eq "" && $type eq "gds"} {
        # Magic's copy of the layout, for the extraction
        set s [file join $dir log build.tcl]
        spit $s [gds_script $cell $dir]
        set r [magic $s [file join $dir log build.log]]
        if {![dict get $r ok]} { set why [dict get $r reason] }
    }
    set f [dict get $st facts]
    set ncells [expr {$f ne "" && [dict exists $f cells] ? [llength [dict get $f cells]] : "-"}]
    if {$why ne ""} { return [list build fail $why ""] }
    set how [expr {$type eq "tcl" ? "generator in a safe interpreter" : "read by Magic"}]
    return [list build pass "[string toupper $type] -> $cell.gds, $how" "cells=$ncells"]
}

#-----------------------------------------------------------------------
# facts_why: what is wrong with a built GDS's cells (top name, kit cells)
#   facts  gds_facts dict;  cell  expected top cell
# result: reason text, or "" when the file holds one top cell <cell> of its own
#-----------------------------------------------------------------------
proc ::celab::grade::facts_why {facts cell} {
    if {[dict exists $facts error]} { return [dict get $facts error] }
    if {$cell ni [dict get $facts cells]} {
        return "wrong top-cell name: top cell is \"[join [dict get $facts tops] {", "}]\", expected \"$cell\""
    }
    if {[dict get $facts tops] ne [list $cell]} {
        return "top cells are \"[join [dict get $facts tops] {", "}]\": the file must hold one top cell \"$cell\""
    }
    if {[llength [dict get $facts kit]]} {
        return "kit cell in the layout: [join [dict get $facts kit] {; }] (draw your own layout)"
    }
    return ""
}

#-----------------------------------------------------------------------
# step_template: the cell against its row (size, rails, wells, ties, pins)
# result: row {template pass|fail|"not available" reason figures}
#-----------------------------------------------------------------------
proc ::celab::grade::step_template {stv} {
    upvar 1 $stv st
    set cell [dict get $st cell]
    set why [row_fit [dict get $st facts] [dict get $st cell]]
    if {$why eq ""} {
        set have [dict get $st facts pins]
        set refpins [dict get $st refpins]
        set missing [lmap p $refpins { expr {$p in $have ? [continue] : $p} }]
        set extra [lmap p $have { expr {$p in $refpins ? [continue] : $p} }]
        if {[llength $missing] || [llength $extra]} {
            set why "pins differ from the reference ([join $refpins { }]):"
            if {[llength $missing]} { append why " missing [join $missing {, }]" }
            if {[llength $extra]} { append why "[expr {[llength $missing] ? ";" : ""}] not in the reference [join $extra {, }]" }
        }
    }
    if {$why ne ""} { return [list template fail $why ""] }
    if {![file exists [file join $::celab::main::root checks template_check.py]]} {
        return [list template "not available" "checks/template_check.py not available" ""]
    }
    set t [::celab::checks::template [dict get $st gds] $cell]
    set fig "sites=[dict get $t sites]"
    if {![dict get $t ok]} {
        set f [dict get $t fails]
        set why "template: [string range [lindex $f 0] 5 end]"
        if {[llength $f] > 1} { append why " (+[expr {[llength $f] - 1}] more)" }
        if {![llength $f]} { set why "template check failed: [lindex [split [string trim [dict get $t out]] \n] end]" }
        return [list template fail $why $fig]
    }
    dict set st sites [dict get $t sites]
    if {[regexp {tapless} [dict get $t out]]} { append fig " tapless" }
    return [list template pass "pins [join [dict get $st facts pins] { }]" $fig]
}

#-----------------------------------------------------------------------
# row_fit: a built layout's extent against the template's row
#   facts  gds_facts dict
#   cell   cell name: a cell of T(hv_cells) is fitted to the 3.3 V row
#          (T(hv_<name>) values, and its ThickGateOx strip)
# result: reason text, or "" when the layout fits one row
#-----------------------------------------------------------------------
proc ::celab::grade::row_fit {facts {cell ""}} {
    set T ::celab::T
    set hv [expr {[info exists ::celab::T(hv_cells)] && $cell in $::celab::T(hv_cells)}]
    if {$hv} {
        # the 3.3 V values under the 1.2 V names, in a local copy
        array set TH [array get ::celab::T]
        foreach k [array names TH hv_*] { set TH([string range $k 3 end]) $TH($k) }
        set T TH
    }
    if {[dict get $facts shapes] == 0} { return "empty cell: no shapes under the top cell" }
    set bnd [dict get $facts boundary]
    if {$bnd eq "-"} {
        return "no prBoundary ([set ${T}(boundary_layer)]/[set ${T}(boundary_dtype)]): the cell has no template outline"
    }
    lassign [dict get $facts bbox] x1 y1 x2 y2
    set w [expr {[lindex $bnd 2] - [lindex $bnd 0]}]
    set h [expr {$y2 - $y1}]
    set hw [expr {[set ${T}(rail_w)] / 2.0}]
    # the row: rails, NWell and pSD past the boundary by their template amounts
    set ylo [expr {[set ${T}(vss_y)] - $hw}]
    set yhi [expr {max([set ${T}(nwell_y2)], [set ${T}(vdd_y)] + $hw)}]
    set xm [expr {max([set ${T}(nwell_x_ext)], [set ${T}(psd_x_ext)])}]
    if {$hv} {
        set ylo [expr {min($ylo, $TH(tgo_y1))}]
        set yhi [expr {max($yhi, $TH(tgo_y2))}]
        set xm [expr {max($xm, $TH(tgo_x_ext))}]
    }
    set eps 1e-6
    set rh [set ${T}(row_h)]
    if {$h > 1.5 * $rh || $y1 < $ylo - $eps || $y2 > $yhi + $eps \
            || $x1 < [lindex $bnd 0] - $xm - $eps || $x2 > [lindex $bnd 2] + $xm + $eps} {
        set why [format "layout x %.3f..%.3f y %.3f..%.3f does not fit the row (y %.3f..%.3f, boundary width %.3f um, row height %.2f um)" \
                     $x1 $x2 $y1 $y2 $ylo $yhi $w $rh]
        if {$h > 1.5 * $rh} { set why "cell far larger than a row: $why" }
        return $why
    }
    return ""
}

#-----------------------------------------------------------------------
# drc_result: the kit DRC of the submission alone and in its abutment
#       array: read from <dir>/drc/result.txt when a batched run wrote it
#       (grade-all), else run as one batch of these two jobs
# result: dict alone|abut -> dict count rules marks (::celab::main::drc_batch)
#-----------------------------------------------------------------------
proc ::celab::grade::drc_result {stv} {
    upvar 1 $stv st
    set d [file join [dict get $st dir] drc]
    if {![dict exists $st drc]} {
        if {[file exists [file join $d result.txt]]} {
            set r [::celab::main::drc_read [file join $d result.txt]]
        } else {
            set g [dict get $st gds]; set c [dict get $st cell]
            set r [::celab::main::drc_batch [list [list alone alone $g $c] [list abut abut $g $c]] $d]
        }
        dict set st drc $r
    }
    return [dict get $st drc]
}

#-----------------------------------------------------------------------
# marks_text: DRC markers as a student reads them
#   marks  list of {rule cell x y text};  most  how many to list
# result: "rule (deck text) at x,y in cell; ..." (+N more)
#-----------------------------------------------------------------------
proc ::celab::grade::marks_text {marks {most 6}} {
    set out {}
    set places [marks_unique $marks]
    foreach p [lrange $places 0 [expr {$most - 1}]] {
        lassign $p rule cell x y text k
        regsub {^[0-9.]+\s+} $text {} text
        set times [expr {$k > 1 ? ", $k times (each placement of $cell)" : ""}]
        lappend out "$rule at $x,$y um in $cell$times[expr {$text eq "" ? "" : " ($text)"}]"
    }
    set n [llength $places]
    return "[join $out {; }][expr {$n > $most ? " (+[expr {$n - $most}] more places in report.md)" : ""}]"
}

#-----------------------------------------------------------------------
# marks_unique: DRC markers grouped by place: an error inside a cell placed
#       four times (the abutment array's N, FS, FN, S rows) is reported in
#       that cell's coordinates four times, one place for a student
#   marks  list of {rule cell x y text}
# result: list of {rule cell x y text count}, in first-seen order
#-----------------------------------------------------------------------
proc ::celab::grade::marks_unique {marks} {
    set seen [dict create]
    foreach m $marks { dict incr seen $m }
    dict values [dict map {m k} $seen { list {*}$m $k }]
}

#-----------------------------------------------------------------------
# step_drc: the kit DRC (run_drc.py --no_density) on the cell alone
# result: row {drc pass|fail reason figures}
#-----------------------------------------------------------------------
proc ::celab::grade::step_drc {stv} {
    upvar 1 $stv st
    set r [dict get [drc_result st] alone]
    set n [dict get $r count]
    if {$n} {
        return [list drc fail "$n DRC error(s): [marks_text [dict get $r marks]]" "rules [join [dict get $r rules] ,]"]
    }
    return [list drc pass "clean (run_drc.py --no_density)" "0 errors"]
}

#-----------------------------------------------------------------------
# abut_where: DRC markers of the abutment array (cell abut_<cell>, array
#       coordinates) told in the cell's own terms: each one's cell field
#       gets the placements of the cell it falls on (checks/abut.py --where)
#   st     grade state (gds, cell);  marks  list of {rule cell x y text}
# result: the marks, those in the array cell with "abut_<cell> (<where>)"
#-----------------------------------------------------------------------
proc ::celab::grade::abut_where {st marks} {
    set arr abut_[dict get $st cell]
    set pts {}
    foreach m $marks { if {[lindex $m 1] eq $arr} { lappend pts [lindex $m 2] [lindex $m 3] } }
    if {![llength $pts]} { return $marks }
    if {[catch {exec $::env(PYTHON_EXE) [file join $::celab::main::root checks abut.py] --where \
                    [dict get $st gds] [dict get $st cell] {*}$pts 2>@1} out]} { return $marks }
    set lines [split $out \n]
    set k 0
    return [lmap m $marks {
        if {[lindex $m 1] ne $arr} { set m }
        set w [lindex $lines $k]; incr k
        expr {$w eq "" ? $m : [lreplace $m 1 1 "$arr ($w)"]}
    }]
}

#-----------------------------------------------------------------------
# step_abut: the kit DRC on the cell abutted with kit inv_1/nand2_1 in four
#       rows (N, FS, FN, S: normal, mirrored and flipped), checks/abut.py
# result: row {abut pass|fail reason figures}
#-----------------------------------------------------------------------
proc ::celab::grade::step_abut {stv} {
    upvar 1 $stv st
    set r [dict get [drc_result st] abut]
    set n [dict get $r count]
    if {$n} {
        # markers between placements are in the array's coordinates: say on
        # which placements of the cell they fall, and where in the cell
        dict set r marks [abut_where $st [dict get $r marks]]
        dict set st drc abut $r
    }
    # a 3.3 V cell's array is itself only (checks/abut.py): it does not abut the kit's 1.2 V rows
    set who [expr {[dict get $st cell] in $::celab::T(hv_cells) ? "itself only (3.3 V rows)" : "kit inv_1/nand2_1 and the cell itself"}]
    if {$n} {
        return [list abut fail "$n DRC error(s) in the abutment array ($who side by side, N, FS, FN, S rows): [marks_text [dict get $r marks]]" \
                    "rules [join [dict get $r rules] ,]"]
    }
    if {[dict get $st cell] in $::celab::T(hv_cells)} {
        return [list abut pass "clean beside itself in N, FS, FN, S 3.3 V rows" "0 errors"]
    }
    return [list abut pass "clean beside kit inv_1/nand2_1 and itself in N, FS, FN, S rows" "0 errors"]
}

#-----------------------------------------------------------------------
# step_lvs: kit run_lvs.py and Magic extraction + netgen against each netlist
#       the lab accepts (cells/<cell>/<cell>.cdl, then cells/<cell>/alt/*.cdl):
#       pass when one matches in both engines. On a failure the report says
#       when the layout matches with series devices in another order, and
#       what the extracted layout does in the simulation bench
# result: row {lvs pass|fail reason figures}; st pex = the parasitic netlist
#-----------------------------------------------------------------------
proc ::celab::grade::step_lvs {stv} {
    upvar 1 $stv st
    dict with st {}
    set rc [ref_cdl $cell $dir $refpins]
    if {[catch {::celab::main::extract $cell [file join $dir ext] [file join $dir mag]} e]} {
        return [list lvs fail "Magic extraction failed: [lindex [split $e \n] 0]" ""]
    }
    dict set st pex [dict get $e pex]
    set sp [spice_ports [dict get $e lvs] $cell]
    set missing [lmap p $refpins { expr {$p in [dict get $sp ports] ? [continue] : $p} }]
    if {[dict get $rc devices] == 0} { return [lvs_nodevices $st $e $rc $sp $missing] }
    set k 0
    set best ""
    foreach cdl [accepted $cell [dict get $rc path]] {
        set r [lvs_pair $st $e $cdl [file join $dir lvs [incr k]]]
        # the failure told is against the accepted netlist the layout comes
        # nearest (an engine matched, or netgen matched all but device
        # sizes), the reference on a tie: a layout in an alt/ stack order
        # with a wrong W is told its W, not the stack order
        set score [expr {2 * [dict get $r kmatch] + 2 * [dict get $r nmatch] + [string match "device sizes differ*" [dict get $r nreason]]}]
        if {$best eq "" || $score > [lindex $best 0]} { set best [list $score $r] }
        if {[dict get $r kmatch] && [dict get $r nmatch]} { break }
    }
    set fig "klayout=[expr {[dict get $r kmatch] ? "match" : "mismatch"}] netgen=[expr {[dict get $r nmatch] ? "match" : "mismatch"}] devices=[dict get $r kdev]"
    if {[dict get $r kmatch] && [dict get $r nmatch] && ![llength $missing]} {
        set acc [expr {$k > 1 ? " (a netlist the lab accepts beside [file tail [dict get $rc path]])" : ""}]
        return [list lvs pass "matches [file join {*}[lrange [file split $cdl] end-1 end]]$acc" $fig]
    }
    set r [lindex $best 1]
    set detail [expr {[llength [dict get $r ndetail]] ? " ([join [lrange [dict get $r ndetail] 0 3] {; }])" : ""}]
    if {[llength $missing]} {
        set why "extracted ports [join [dict get $sp ports] { }]: [join $missing {, }] missing (shorted to another pin or not connected)"
    } elseif {![dict get $r kmatch]} {
        set why "KLayout LVS: [dict get $r kreason] against [file tail [dict get $r cdl]]"
        if {![dict get $r nmatch]} { append why "; netgen: [dict get $r nreason]$detail" }
    } else {
        set why "netgen LVS: [dict get $r nreason]$detail against [file tail [dict get $r cdl]] (KLayout matched)"
    }
    set alone [unwired_pins [dict get $e lvs] $cell [dict get $rc path]]
    if {[llength $alone]} {
        set why "[expr {[llength $alone] > 1 ? "pins" : "pin"}] [join $alone {, }] reach[expr {[llength $alone] > 1 ? "" : "es"}] no device in the extracted layout (a contact, via or wire missing between the pin and a gate or diffusion?); $why"
    }
    # the stack-order hint (up to series_hint_runs KLayout runs) only where
    # order alone can be the fault: no pin shorted or unwired, and no device
    # size off in netgen (a swap of gates changes neither)
    if {![llength $missing] && ![llength $alone] && ![string match "device sizes differ*" [dict get $r nreason]]} {
        append why [series_hint $st [dict get $rc path]]
    }
    # the bench needs every pin on its own net (shorted rails or pins: no run)
    if {![llength $missing]} { append why [sim_hint $st] }
    return [list lvs fail $why "klayout=[expr {[dict get $r kmatch] ? "match" : "mismatch"}] netgen=[expr {[dict get $r nmatch] ? "match" : "mismatch"}] devices=[dict get $r kdev]"]
}

#-----------------------------------------------------------------------
# accepted: the netlists a lab accepts, the reference first
#   cell  cell name;  ref  the reference CDL
# result: list of CDL paths
#-----------------------------------------------------------------------
proc ::celab::grade::accepted {cell ref} {
    return [concat [list $ref] [lsort [glob -nocomplain [file join $::celab::main::root cells $cell alt *.cdl]]]]
}

#-----------------------------------------------------------------------
# lvs_pair: both LVS engines against one netlist
#   st  grade state;  e  extraction dict;  cdl  netlist;  d  run folder
# result: dict kmatch nmatch kreason nreason kdev (KLayout device count)
#-----------------------------------------------------------------------
proc ::celab::grade::lvs_pair {st e cdl d} {
    set cell [dict get $st cell]
    set k [::celab::main::lvs_klayout [dict get $st gds] $cdl $cell [file join $d klayout]]
    set cir [file join $d klayout ${cell}_extracted.cir]
    set kdev [expr {[file exists $cir] ? [llength [regexp -all -inline -nocase -line {^\s*[MXRCDQ]\S*\s} [slurp $cir]]] : -1}]
    set n [::celab::main::lvs_netgen [dict get $e lvs] $cdl $cell [file join $d netgen]]
    return [dict create kmatch [dict get $k match] nmatch [dict get $n match] \
                kreason [dict get $k reason] nreason [dict get $n reason] kdev $kdev \
                ndetail [expr {[dict exists $n detail] ? [dict get $n detail] : {}}] cdl $cdl]
}

#-----------------------------------------------------------------------
# lvs_nodevices: the LVS row of a cell whose reference has no devices (tap,
#       fill): the layout must have none either and every pin its own net
# result: row {lvs pass|fail reason figures}
#-----------------------------------------------------------------------
proc ::celab::grade::lvs_nodevices {st e rc sp missing} {
    set r [lvs_pair $st $e [dict get $rc path] [file join [dict get $st dir] lvs 1]]
    set fig "klayout=n/a netgen=n/a (no devices) devices=[dict get $r kdev]"
    set n [expr {max([dict get $r kdev], [dict get $sp devices])}]
    if {$n != 0} { return [list lvs fail "the reference has no devices, the layout has $n" $fig] }
    if {[llength $missing]} {
        return [list lvs fail "extracted ports [join [dict get $sp ports] { }]: [join $missing {, }] missing (shorted to another pin or not connected)" $fig]
    }
    set note [expr {[dict get $rc note] ne "" ? "[dict get $rc note]; " : ""}]
    return [list lvs pass "matches [file tail [dict get $rc path]]; ${note}no devices in the reference: KLayout and netgen compare nothing" $fig]
}

#-----------------------------------------------------------------------
# series_pairs: the series MOS pairs of a CDL (two devices of one model that
#       alone share an internal net on source/drain, neither gate on it)
#   text   CDL text
# result: list of {line1 line2} (indexes of the two M lines in the text's lines)
#-----------------------------------------------------------------------
proc ::celab::grade::series_pairs {text} {
    set lines [split [string map [list "\n+" " "] $text] \n]
    set ports {}
    regexp -nocase -line {^\s*\.SUBCKT\s+\S+\s+(.*)$} [join $lines \n] -> ports
    set sd [dict create]; set gates {}
    set i 0
    foreach l $lines {
        if {[regexp -nocase {^\s*M\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)} $l -> d g s model]} {
            dict lappend sd $d [list $i $model]; dict lappend sd $s [list $i $model]
            lappend gates $g
        }
        incr i
    }
    set pairs {}
    dict for {net uses} $sd {
        if {$net in $ports || $net in $gates || [llength $uses] != 2} { continue }
        lassign $uses a b
        if {[lindex $a 1] eq [lindex $b 1] && [lindex $a 0] != [lindex $b 0]} {
            lappend pairs [list [lindex $a 0] [lindex $b 0]]
        }
    }
    return $pairs
}

#-----------------------------------------------------------------------
# series_hint: after a failed LVS, does KLayout match the reference with the
#       gates of one series pair swapped (the stack in the other order)?
#   st   grade state;  cdl  the reference CDL
# result: "; ..." text for the report, or ""
#-----------------------------------------------------------------------
proc ::celab::grade::series_hint {st cdl} {
    set text [slurp $cdl]
    set lines [split [string map [list "\n+" " "] $text] \n]
    # the pairs whose two gates differ (swapping equal gates changes nothing)
    set pairs {}
    foreach p [lrange [series_pairs $text] 0 3] {
        lassign $p i j
        if {[lindex $lines $i 2] ne [lindex $lines $j 2]} { lappend pairs $p }
    }
    # one stack in the other order, then two, three ... (a cell with two
    # stacks, both drawn the other way round, matches only with both
    # swapped); at most series_hint_runs KLayout runs
    set subsets {}
    set n [llength $pairs]
    for {set size 1} {$size <= $n} {incr size} {
        for {set m 1} {$m < (1 << $n)} {incr m} {
            set s {}
            for {set b 0} {$b < $n} {incr b} { if {$m & (1 << $b)} { lappend s [lindex $pairs $b] } }
            if {[llength $s] == $size} { lappend subsets $s }
        }
    }
    set k 0
    variable series_hint_runs
    foreach s [lrange $subsets 0 [expr {$series_hint_runs - 1}]] {
        set v $lines
        set what {}
        foreach p $s {
            lassign $p i j
            set a [lindex $lines $i]; set b [lindex $lines $j]
            set ga [lindex $a 2]; set gb [lindex $b 2]
            lset v $i [lreplace $a 2 2 $gb]; lset v $j [lreplace $b 2 2 $ga]
            lappend what "gates $ga and $gb swapped in the series stack of [lindex $a 0]/[lindex $b 0]"
        }
        set f [file join [dict get $st dir] lvs series[incr k].cdl]
        spit $f [join $v \n]
        set r [::celab::main::lvs_klayout [dict get $st gds] $f [dict get $st cell] [file join [dict get $st dir] lvs series$k]]
        if {[dict get $r match]} {
            set acc [lmap c [accepted [dict get $st cell] $cdl] {file tail $c}]
            return "; the layout matches the reference with [join $what {, and }]: your stack order differs (KLayout compares series devices in order; this lab accepts [join $acc {, }])"
        }
    }
    return ""
}

#-----------------------------------------------------------------------
# sim_hint: after a failed LVS, the extracted layout in the cell's bench at
#       typ, so the student sees whether the logic works and the first
#       wrong vector
# result: "; ..." text for the report, or "" (no logic outputs, no netlist)
#-----------------------------------------------------------------------
proc ::celab::grade::sim_hint {st} {
    if {[lsort [dict get $st refpins]] eq {VDD VSS} || [dict get $st pex] eq "" || ![has_outputs [dict get $st cell]]} { return "" }
    if {[catch {::celab::sim::check [dict get $st cell] [dict get $st pex] [file join [dict get $st dir] sim-lvs] -corners typ} s]} {
        return "; the extracted layout could not be simulated: [lindex [split $s \n] 0]"
    }
    if {[dict get $s pass]} { return "; the extracted layout passes the simulation bench at typ (the logic works, the netlist differs)" }
    return "; simulation of the extracted layout, [dict get $s reason]"
}

#-----------------------------------------------------------------------
# has_outputs: whether the lab's reference netlist declares an output pin
#   cell   cell name (cells/<cell>/<cell>.cdl, its *.PININFO line)
# result: 1 when a pin is :O, 0 when none is (or there is no CDL)
#-----------------------------------------------------------------------
proc ::celab::grade::has_outputs {cell} {
    set cdl [file join $::celab::main::root cells $cell $cell.cdl]
    if {![file exists $cdl]} { return 0 }
    set f [open $cdl]; set x [read $f]; close $f
    return [regexp -line -nocase {^\*\.PININFO\s.*:O(\s|$)} $x]
}

#-----------------------------------------------------------------------
# step_sim: ngspice on the parasitic netlist against the Verilog model
# result: row {sim pass|fail|n/a|"not available" reason figures}
#-----------------------------------------------------------------------
proc ::celab::grade::step_sim {stv} {
    upvar 1 $stv st
    if {[lsort [dict get $st refpins]] eq {VDD VSS}} {
        # tap and decap: no logic output to simulate; their LVS device
        # count, DRC and template rows are the proof, their DC/AC bench
        # (bin/celab bench) is run on the reference by make test
        return [list sim n/a "no logic outputs (cell has only VDD/VSS)" ""]
    }
    if {![::celab::grade::has_outputs [dict get $st cell]]} {
        # antenna diode: an input pin and no output; proven by LVS (the
        # diode and its size) and its bench (bin/celab bench)
        return [list sim n/a "no logic outputs (the reference netlist declares no output pin)" ""]
    }
    if {[info commands ::celab::sim::check] eq ""} {
        return [list sim "not available" "::celab::sim::check does not exist (tcl/celab/sim.tcl)" ""]
    }
    if {[catch {::celab::sim::check [dict get $st cell] [dict get $st pex] [file join [dict get $st dir] sim]} s]} {
        return [list sim fail "simulation did not run: [lindex [split $s \n] 0]" ""]
    }
    set why [expr {[dict exists $s reason] ? [dict get $s reason] : ""}]
    if {[dict exists $s pass] && [string is true -strict [dict get $s pass]]} { return [list sim pass $why ""] }
    return [list sim fail [expr {$why eq "" ? "simulation failed" : $why}] ""]
}

#-----------------------------------------------------------------------
# step_area: sites against the staff reference's; decides the grade
# result: row {area pass|pass-smaller|fail reason figures}
#-----------------------------------------------------------------------
proc ::celab::grade::step_area {stv} {
    upvar 1 $stv st
    set s [dict get $st sites]; set r [dict get $st refsites]
    set fig "sites=$s ref=$r"
    if {$s > $r} { return [list area fail "graded down: $s sites, the reference has $r" $fig] }
    if {$s == $r} { return [list area pass "$s sites, as the reference" $fig] }
    return [list area pass-smaller "$s sites, smaller than the reference's $r" $fig]
}

#-----------------------------------------------------------------------
# finish: the grade, the picture and report.md after the last step
# result: the grade result dict (see grade)
#-----------------------------------------------------------------------
proc ::celab::grade::finish {stv} {
    upvar 1 $stv st
    dict with st {}
    set grade fail
    if {$failed eq ""} { set grade [lindex [lsearch -inline -index 0 $rows area] 1] }
    if {$sites eq "-" && $facts ne "" && [dict exists $facts boundary] && [dict get $facts boundary] ne "-"} {
        # the width is known even when an earlier step failed
        set w [expr {[lindex [dict get $facts boundary] 2] - [lindex [dict get $facts boundary] 0]}]
        set n [expr {$w / $::celab::T(site_w)}]
        if {abs($n - round($n)) < 1e-6} { set sites [expr {int(round($n))}] }
    }
    set png [picture st]
    set line "GRADE $cell $grade sites=$sites ref=$refsites"
    set res [dict create grade $grade sites $sites ref $refsites rows $rows dir $dir \
                 first $failed line $line png $png total [ms $T0] reftime $reftime \
                 file $path type $type]
    if {[dict exists $st drc]} { dict set res drc [dict get $st drc] }
    spit [file join $dir report.md] [report_md $cell $res]
    set why [expr {$failed eq "" ? "" : [lindex [lsearch -inline -index 0 $rows $failed] 2]}]
    spit [file join $dir verdict.tcl] [dict create grade $grade sites $sites ref $refsites first $failed reason $why]
    return $res
}

#-----------------------------------------------------------------------
# picture: <dir>/<cell>.png of the built layout (checks/png.py): layer
#       legend, pin labels and the DRC markers of the alone run
# result: the PNG path, or "" when there is no layout to draw
#-----------------------------------------------------------------------
proc ::celab::grade::picture {stv} {
    upvar 1 $stv st
    dict with st {}
    set pngpy [file join $::celab::main::root checks png.py]
    if {![file exists $gds] || ![file exists $pngpy] || $failed eq "intake"} { return "" }
    set out [file join $dir $cell.png]
    set cmd [list $::env(PYTHON_EXE) $pngpy $gds $cell $out]
    if {[dict exists $st drc]} {
        set mk [file join $dir drc markers.txt]
        spit $mk [join [lmap m [dict get $st drc alone marks] { lrange $m 0 3 }] \n]
        lappend cmd -markers $mk
    }
    if {[catch {exec {*}$cmd >& [file join $dir log png.log]}] || ![file exists $out]} { return "" }
    return $out
}

#-----------------------------------------------------------------------
# table_text / report_md: the step table as text and as Markdown
#   res   grade result dict
# result: text
#-----------------------------------------------------------------------
proc ::celab::grade::table_text {res} {
    set w {5 6 6 7}
    set all [linsert [dict get $res rows] 0 {check result reason figures}]
    foreach r $all {
        set i 0
        foreach c $r { lset w $i [expr {max([lindex $w $i], min(90, [string length $c]))}]; incr i }
    }
    set out ""
    foreach r $all {
        set cols {}
        set i 0
        foreach c $r { lappend cols [format %-[lindex $w $i]s $c]; incr i }
        append out [string trimright [join $cols "  "]] \n
    }
    return $out
}
proc ::celab::grade::report_md {cell res} {
    set out "# Grade of [file tail [dict get $res file]] for $cell\n\n"
    append out "**[dict get $res grade]** -- sites [dict get $res sites], reference [dict get $res ref]"
    if {[dict get $res first] ne ""} { append out ", first failing check: [dict get $res first]" }
    append out "\n\n| check | result | reason | figures |\n|---|---|---|---|\n"
    foreach r [dict get $res rows] {
        append out "| [join [lmap c $r {string map {| \\|} $c}] { | }] |\n"
    }
    if {[dict exists $res drc]} {
        foreach {job what} {alone "the cell alone" abut "the cell beside kit cells (abutment array)"} {
            set marks [dict get $res drc $job marks]
            if {![llength $marks]} { continue }
            append out "\n## DRC errors: $what\n\n| rule | x um | y um | in cell | times | rule text (kit deck) |\n|---|---|---|---|---|---|\n"
            foreach m [marks_unique $marks] {
                lassign $m rule cell x y text k
                append out "| $rule | $x | $y | $cell | $k | [string map {| \\|} $text] |\n"
            }
        }
    }
    append out "\nStaff reference built and measured in [dict get $res reftime]; whole grade [dict get $res total].\n"
    if {[dict get $res png] ne ""} { append out "\n!\[layout\]([file tail [dict get $res png]])\n" }
    append out "\n[dict get $res line]\n"
    return $out
}

#-----------------------------------------------------------------------
# cmd::grade: bin/celab grade <cell> <file> [-out DIR] [-upto STEP | -resume]
# result: none (exit 0) when grading ran, whatever the grade; an error
#         (exit 1) when the grader itself broke; prints the table, the
#         report path and, last, "GRADE <cell> <grade> sites=<n> ref=<m>"
#-----------------------------------------------------------------------
proc ::celab::cmd::grade {args} {
    set usage "usage: celab grade <cell> <file.tcl|.mag|.gds> \[-out DIR\] \[-upto STEP | -resume\]"
    if {[llength $args] < 2 || [llength $args] % 2} { error $usage }
    set opts [lrange $args 2 end]
    dict for {k v} $opts { if {$k ni {-out -upto -resume}} { error $usage } }
    lassign $args cell path
    set res [::celab::grade::grade $cell $path {*}$opts]
    if {[dict exists $opts -upto]} {
        puts "STATE [file join [dict get $res dir] state.tcl] failed=[expr {[dict get $res failed] eq "" ? "-" : [dict get $res failed]}]"
        return
    }
    puts -nonewline [::celab::grade::table_text $res]
    puts "report: [file join [dict get $res dir] report.md] (total [dict get $res total])"
    # a staff reference's grade goes into make's table
    set ref [file normalize [file join $::celab::main::root cells $cell $cell.tcl]]
    if {[file normalize $path] eq $ref} {
        ::celab::main::save_result $cell grade [dict get $res line]
    }
    puts [dict get $res line]
    # exit status 0: main.tcl turns an integer result into "celab: <n>" and
    # exit 1 (a return inside its catch), so success returns nothing
    return
}

#-----------------------------------------------------------------------
# batch: grade many submissions with one batched kit DRC: every one built
#       and checked up to drc (a few at once), one drc_batch of all that got
#       there (alone and abutted), then every one resumed
#   jobs   list of {key cell file dir}; dir: the submission's scratch folder
#   n      grades at once (default: cores)
# result: dict key -> dict status <exit> out <text> line <last line>
#         verdict <dict grade sites ref first reason, or {}>
#-----------------------------------------------------------------------
proc ::celab::grade::batch {jobs {n ""}} {
    set celab [list [info nameofexecutable] [file join $::celab::main::root bin celab] grade]
    set cmds [dict create]
    foreach j $jobs {
        lassign $j key cell file dir
        dict set cmds $key [concat $celab [list $cell $file -out $dir -upto drc]]
    }
    set pre [::celab::main::pool $cmds $n]
    set djobs {}
    foreach j $jobs {
        lassign $j key cell file dir
        set sf [file join $dir state.tcl]
        if {[lindex [dict get $pre $key] 0] || ![file exists $sf]} { continue }
        if {[dict get [slurp $sf] failed] ne ""} { continue }
        set k [llength $djobs]
        lappend djobs [list s${k}_alone alone [file join $dir gds $cell.gds] $cell] \
                      [list s${k}_abut abut [file join $dir gds $cell.gds] $cell]
        set who(s$k) $dir
    }
    if {[llength $djobs]} {
        set d [file join [file dirname [lindex $jobs 0 3]] drc-batch]
        # a batch that fails (twice incomplete, a crash) loses no grade: each
        # submission without a batched result runs its own DRC in its drc step
        if {[catch {::celab::main::drc_batch $djobs $d} err]} {
            puts stderr "grade: batched DRC failed ($err): each submission runs its own"
        } else {
            # each submission's two jobs, under the names its drc step reads
            set f [open [file join $d result.txt]]; fconfigure $f -encoding utf-8
            foreach l [split [read $f] \n] {
                if {[regexp {^(JOB|MARKER) (s\d+)_(alone|abut)( .*)$} $l -> w s job rest]} {
                    append drcout($s) "$w $job$rest\n"
                }
            }
            close $f
            foreach s [array names who] {
                if {![regexp -line {^JOB alone } [expr {[info exists drcout($s)] ? $drcout($s) : ""}]] ||
                    ![regexp -line {^JOB abut } $drcout($s)]} { continue }
                file mkdir [file join $who($s) drc]
                set f [open [file join $who($s) drc result.txt] w]; fconfigure $f -encoding utf-8
                puts -nonewline $f $drcout($s); close $f
            }
        }
    }
    set cmds [dict create]
    foreach j $jobs {
        lassign $j key cell file dir
        if {[lindex [dict get $pre $key] 0]} { continue }
        dict set cmds $key [concat $celab [list $cell $file -out $dir -resume 1]]
    }
    set post [::celab::main::pool $cmds $n]
    set res [dict create]
    foreach j $jobs {
        lassign $j key cell file dir
        lassign [expr {[dict exists $post $key] ? [dict get $post $key] : [dict get $pre $key]}] st out
        set vf [file join $dir verdict.tcl]
        dict set res $key [dict create status $st out $out \
            line [lindex [split [string trim $out] \n] end] \
            verdict [expr {[file exists $vf] ? [slurp $vf] : {}}]]
    }
    return $res
}
#-----------------------------------------------------------------------
# cmd::grade-all: bin/celab grade-all <cell> <folder> [-out DIR]
#   a class: one file per student, or one subfolder per student holding one
#   .tcl, .mag or .gds; graded by ::celab::grade::batch (one batched DRC).
#   Writes DIR/summary.md and DIR/summary.csv (student, grade, sites,
#   failing check, reason) and DIR/<student>/report.md; DIR defaults to a
#   new folder build/class/<cell>/<folder>-<date-time> (never make's
#   build/grade/, never an earlier class's summary)
# result: none when every grade ran, an error otherwise
#-----------------------------------------------------------------------
proc ::celab::cmd::grade-all {args} {
    set usage "usage: celab grade-all <cell> <folder> \[-out DIR\]"
    if {[llength $args] ni {2 4} || ([llength $args] == 4 && [lindex $args 2] ne "-out")} { error $usage }
    lassign $args cell folder - out
    if {![file isdirectory $folder]} { error "not a folder: $folder" }
    if {$out eq ""} {
        set stamp [clock format [clock seconds] -format %Y%m%d-%H%M%S]
        set base [file join $::celab::main::root build class $cell [file tail [file normalize $folder]]-$stamp]
        set out $base
        for {set i 2} {[file exists $out]} {incr i} { set out $base-$i }
    }
    set out [file normalize $out]
    file mkdir $out
    set t0 [clock milliseconds]
    set subs [::celab::grade::class_files $folder]
    if {![llength $subs]} { error "no submissions in $folder (a file or a subfolder per student)" }
    set jobs {}
    set results {}
    foreach s $subs {
        lassign $s stu file why
        if {$why ne ""} {
            lappend results [list $stu fail - intake $why]
        } else {
            lappend jobs [list $stu $cell $file [file join $out $stu]]
        }
    }
    set broke 0
    dict for {stu r} [::celab::grade::batch $jobs] {
        set v [dict get $r verdict]
        if {[dict get $r status] || $v eq ""} {
            lappend results [list $stu error - "grader broke" [dict get $r line]]
            set broke 1
        } else {
            lappend results [list $stu [dict get $v grade] [dict get $v sites] \
                [expr {[dict get $v first] eq "" ? "-" : [dict get $v first]}] [dict get $v reason]]
        }
        puts "$stu: [dict get $r line]"
    }
    set results [lsort -index 0 $results]
    set secs [expr {([clock milliseconds] - $t0) / 1000}]
    set csv "student,grade,sites,failing check,reason\n"
    set md "# Grades for $cell: [llength $results] submissions from $folder ($secs s)\n\n| student | grade | sites | failing check | reason |\n|---|---|---|---|---|\n"
    foreach r $results {
        append csv [join [lmap v $r { expr {[regexp {[",\n]} $v] ? "\"[string map {\" \"\"} $v]\"" : $v} }] ,] \n
        append md "| [join [lmap v $r {string map {| \\| \n " "} $v}] { | }] |\n"
    }
    ::celab::grade::spit [file join $out summary.csv] $csv
    ::celab::grade::spit [file join $out summary.md] $md
    puts -nonewline $md
    puts "summary: [file join $out summary.md] [file join $out summary.csv]"
    if {$broke} { error "the grader broke on some submissions (grade \"error\" in the summary)" }
    return
}

#-----------------------------------------------------------------------
# class_files: the submissions of a class folder
#   folder   one file per student (student = file name without extension)
#            or one subfolder per student (student = folder name) holding
#            exactly one .tcl, .mag or .gds
# result: list of {student file reason}; reason "" when the file is graded,
#         else why the student has nothing to grade
#-----------------------------------------------------------------------
proc ::celab::grade::class_files {folder} {
    set out {}
    set seen {}
    foreach p [lsort [glob -nocomplain -directory $folder *]] {
        regsub -all {[^A-Za-z0-9_.-]} [file rootname [file tail $p]] _ stu
        if {[file isdirectory $p]} {
            regsub -all {[^A-Za-z0-9_.-]} [file tail $p] _ stu
            set fs [lsort [glob -nocomplain -type f -directory $p *.tcl *.mag *.gds]]
            set why [expr {[llength $fs] == 1 ? "" : [llength $fs] ? "more than one submission file: [join [lmap f $fs {file tail $f}] {, }] (hand in one)" : "no .tcl, .mag or .gds file in [file tail $p]/"}]
            set file [lindex $fs 0]
        } else {
            set file $p; set why ""
        }
        if {$stu in $seen} { set stu "$stu.[string trimleft [file extension $p] .]" }
        lappend seen $stu
        lappend out [list $stu $file $why]
    }
    return $out
}
