# tests/grade.test -- the grader (issue 5): bin/celab grade / grade-all.
#
# Every staff reference in cells/ must score pass; hostile and careless
# submissions (tests/cases/hostile/, GDS ones made at test time by
# make_gds.py) and broken answers (tests/cases/<cell>/, made from the staff
# generators by tests/cases/make_cases.tcl and committed) must get the grade,
# the first failing check and the reason their .expect file names, and touch
# nothing outside their scratch folder.  All grades run in one batch, four at
# once (4 cores); cases that fail early (build, template, DRC) run first.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set CASES [file join $::ROOT tests cases]
set WORK [file join $::ROOT build grade-cases]
set KITGDS [::celab::grade::kitgds]
proc read_dict {path} { set f [open $path]; set x [read $f]; close $f; return [string trim $x] }

# staff references: every cell with a generator
set REFCELLS {}
foreach c [cells] { if {[file exists [file join $::ROOT cells $c $c.tcl]]} { lappend REFCELLS $c } }

#-----------------------------------------------------------------------
# grade_batch: ::celab::grade::batch (built up to DRC one a core, one
#       batched kit DRC of all, then the rest) on many submissions
#   jobs   list of {key cell file}; key's scratch folder is $WORK/runs/<key>
# result: dict key -> dict status <exit> out <stdout+stderr> line <last line>
#         report <report.md text or ""> dir <scratch folder>
#-----------------------------------------------------------------------
proc scratch {key} { file join $::WORK runs [string map {: _ / _} $key] }
proc grade_batch {jobs} {
    set res [::celab::grade::batch [lmap j $jobs { list {*}$j [scratch [lindex $j 0]] }]]
    dict for {key r} $res {
        set p [file join [scratch $key] report.md]
        dict set res $key report [expr {[file exists $p] ? [read_dict $p] : ""}]
        dict set res $key dir [scratch $key]
    }
    return $res
}

#-----------------------------------------------------------------------
# verdict: what a grade run says: {grade first-failing-check reason}
#   r   one result of grade_batch
# result: list {grade check reason}; check "-" when no check failed
#-----------------------------------------------------------------------
proc verdict {r} {
    set grade ?
    regexp {^GRADE \S+ (\S+) sites=\S+ ref=\S+$} [dict get $r line] -> grade
    set check -; set reason ""
    foreach l [split [dict get $r report] \n] {
        if {[regexp {^\| (\w+) \| (fail|not available) \| (.*?) \| [^|]*\|$} $l -> check - reason]} { break }
    }
    return [list $grade $check $reason]
}

#-----------------------------------------------------------------------
# expect_ok: compare a grade run with an .expect dict
# result: "ok" or a text saying what differs
#-----------------------------------------------------------------------
proc expect_ok {r exp} {
    lassign [verdict $r] grade check reason
    set bad {}
    if {[dict get $r status] != 0} { lappend bad "exit status [dict get $r status]" }
    if {![regexp {^GRADE \S+ (fail|pass|pass-smaller) sites=(\d+|-) ref=(\d+)$} [dict get $r line]]} {
        lappend bad "last line \"[dict get $r line]\""
    }
    if {$grade ne [dict get $exp grade]} { lappend bad "grade $grade" }
    if {$check ne [dict get $exp check]} { lappend bad "first failing check $check" }
    if {[dict get $exp reason] ne "" && [string first [dict get $exp reason] $reason] < 0} { lappend bad "reason \"$reason\"" }
    return [expr {[llength $bad] ? "[join $bad {; }] (wanted [dict get $exp grade] [dict get $exp check] \"[dict get $exp reason]\")" : "ok"}]
}

# ---- prepare every submission, then grade them all in one batch ----------
file delete -force $WORK
file mkdir $WORK
set t0 [clock seconds]
set jobs {}
# hostile text files
file delete -force /tmp/celab_hostile_exec /tmp/celab_hostile_open /tmp/celab_hostile_magic.gds
set f [open /tmp/celab_hostile_file w]; puts $f "must survive"; close $f
set HOSTILE {}
foreach e [lsort [glob [file join $CASES hostile *.expect]]] {
    set name [file rootname [file tail $e]]
    set sub [lindex [glob -nocomplain [file join $CASES hostile $name.{tcl,mag,gds}]] 0]
    if {$sub eq "" && [file exists [file join $CASES hostile $name.notgds]]} {
        # a text file that claims to be a GDS: committed as .notgds (git keeps
        # no *.gds), given its false extension here
        set sub [file join $WORK $name.gds]
        file copy -force [file join $CASES hostile $name.notgds] $sub
    }
    set exp [read_dict $e]
    dict set HOSTILE $name [list $sub $exp]
    lappend jobs [list hostile:$name [dict get $exp cell] $sub]
}
# broken answers of every cell (committed in tests/cases/<cell>/); the ones
# expected to fail late (LVS, sim, area) after those that stop early
set BROKEN {}
foreach c $REFCELLS {
    foreach e [lsort [glob -nocomplain [file join $CASES $c *.expect]]] {
        dict set BROKEN $c:[file rootname [file tail $e]] [list [file rootname $e].tcl [read_dict $e]]
    }
}
set late {}
foreach {k v} $BROKEN {
    lassign $v sub exp
    set j [list broken:$k [dict get $exp cell] $sub]
    if {[dict get $exp check] in {lvs sim area}} { lappend late $j } else { lappend jobs $j }
}
lappend jobs {*}$late
# the committed cases as make_cases.tcl makes them now (to see they are current)
exec tclsh [file join $CASES make_cases.tcl] -force -out [file join $WORK generated] {*}$REFCELLS
# layout and tool files a grade could leave at the top of the repository
proc toplevel_files {} { lsort [glob -nocomplain -directory $::ROOT *.mag *.ext *.gds *.spice *.log *.cir *.lyrdb *.tcl] }
set before [toplevel_files]
# the fast failures first, then the references (several minutes each when the
# simulation runs on a loaded machine)
# every staff reference handed in as a student's file: a copy in another
# folder, built in the safe interpreter like any generator (one path for all)
foreach c $REFCELLS {
    file mkdir [file join $WORK refcopy $c]
    set s [file join $WORK refcopy $c copy_$c.tcl]
    file copy -force [file join $::ROOT cells $c $c.tcl] $s
    lappend jobs [list ref:$c $c $s]
}
# the reference graded in place (as make grades it): its grade is saved for the table
lappend jobs [list refsaved:celab_tap_1 celab_tap_1 [file join $::ROOT cells celab_tap_1 celab_tap_1.tcl]]
# one answer in the three hand-in forms: a generator placing the kit's device
# generators, the hierarchical .mag with those device subcells beside it
# (committed, made by tests/cases/forms/make_forms.tcl) and a .gds with the
# same subcells (made here); a .mag whose subcell was edited, one without
# its subcells
set FORMS [file join $CASES forms]
exec tclsh [file join $FORMS make_forms.tcl] celab_rostage_1 \
    [file join $FORMS celab_rostage_1 answer.tcl] [file join $WORK forms]
foreach {k f} [list tcl [file join $FORMS celab_rostage_1 answer.tcl] \
                   mag [file join $FORMS celab_rostage_1 answer.mag] \
                   gds [file join $WORK forms celab_rostage_1.gds] \
                   edited [file join $FORMS edited edited.mag] \
                   missing [file join $FORMS missing missing.mag]] {
    lappend jobs [list form:$k celab_rostage_1 $f]
}
# the skeleton of a handout (cells/<cell>/README.md, the ```tcl block) as a
# student saves it: it must build and be graded (template and DRC pass; it
# fails at LVS, its devices not wired; the tap's frame is the whole answer)
proc readme_skeleton {c} {
    set f [open [file join $::ROOT cells $c README.md]]; set x [read $f]; close $f
    if {![regexp {## Skeleton.*?```tcl\n(.*?)```} $x -> sk]} { return "" }
    return $sk
}
set SKELCELLS {celab_tap_1 celab_decap_1 celab_rostage_1 celab_arbstage_1 celab_alarm_hv_1}
foreach c $SKELCELLS {
    file mkdir [file join $WORK skeleton]
    set s [file join $WORK skeleton skeleton_$c.tcl]
    set f [open $s w]; puts -nonewline $f [readme_skeleton $c]; close $f
    lappend jobs [list skeleton:$c $c $s]
}
set R [grade_batch $jobs]
puts "grade.test: [llength $jobs] grades in [expr {[clock seconds] - $t0}] s"

# GDS and .mag cases, made from the tap reference's build (in its scratch folder)
set GDSDIR [file join $WORK gds]
file mkdir $GDSDIR
# (any grade of celab_tap_1 builds the staff reference in its scratch ref/)
set refscratch [file join [scratch ref:celab_tap_1] ref]
exec $::env(PYTHON_EXE) [file join $CASES hostile make_gds.py] \
    [file join $refscratch gds celab_tap_1.gds] celab_tap_1 $KITGDS $GDSDIR
file copy -force [file join $refscratch mag celab_tap_1.mag] [file join $GDSDIR refcopy.mag]
set f [open [file join $GDSDIR refcopy.mag]]; set m [read $f]; close $f
regsub -all -line {^(rlabel .* )VDD$} $m {\1VCC} m
set f [open [file join $GDSDIR pinmisnamed.mag] w]; puts -nonewline $f $m; close $f
set GDSEXP [read_dict [file join $CASES hostile gds.cases]]
set jobs {}
dict for {name exp} $GDSEXP {
    set c [expr {[dict exists $exp cell] ? [dict get $exp cell] : "celab_tap_1"}]
    lappend jobs [list gds:$name $c [file join $GDSDIR $name]]
}
set R [dict merge $R [grade_batch $jobs]]
set after [toplevel_files]

# ---- tests -------------------------------------------------------------

test grade-0.1 {intake: type by content, checked against the extension} -setup {
    set d [file join $WORK intake]
    file mkdir $d
    set f [open $d/a.gds wb]; puts -nonewline $f [binary format SuSuSu 6 2 600]; close $f
    set f [open $d/a.mag w]; puts $f "magic\ntech ihp-sg13g2"; close $f
    set f [open $d/a.tcl w]; puts $f "proc x {} {}"; close $f
    set f [open $d/b.tcl wb]; puts -nonewline $f "\x00\x01\x02"; close $f
    set f [open $d/b.gds w]; puts $f "magic"; close $f
    set f [open $d/c.gds w]; close $f
    set f [open $d/a.txt w]; puts $f x; close $f
} -body {
    lmap n {a.gds a.mag a.tcl b.tcl b.gds c.gds a.txt} {
        set i [::celab::grade::intake [file join $d $n]]
        list $n [dict get $i ok] [dict get $i type]
    }
} -result {{a.gds 1 gds} {a.mag 1 mag} {a.tcl 1 tcl} {b.tcl 0 binary} {b.gds 0 mag} {c.gds 0 -} {a.txt 0 -}}

foreach c $REFCELLS {
    test grade-1.$c "staff reference $c, copied to another folder and graded as a student's file, scores pass" -body {
        set r [dict get $R ref:$c]
        list [dict get $r status] [regexp "^GRADE $c pass sites=(\\d+) ref=\\1\$" [dict get $r line]] [verdict $r] \
            [string match "*generator in a safe interpreter*" [dict get $r report]]
    } -result [list 0 1 {pass - {}} 1]
}
test grade-1.saved "the grade of a staff reference graded in place is saved for the table" -body {
    set r [dict get $R refsaved:celab_tap_1]
    list [lindex [verdict $r] 0] [expr {[::celab::main::read_result celab_tap_1 grade] eq [dict get $r line]}]
} -result {pass 1}
test grade-1.nosource "no staff reference reads another file (source, open, load)" -body {
    set bad {}
    foreach c $REFCELLS {
        set f [open [file join $::ROOT cells $c $c.tcl]]; set x [read $f]; close $f
        if {[regexp -line {^\s*[^#\s].*\m(source|open|load)\s} $x]} { lappend bad $c }
    }
    set bad
} -result {}
foreach c $SKELCELLS {
    test grade-1.skeleton.$c "the skeleton in the handout of $c builds and is graded" -body {
        set r [dict get $R skeleton:$c]
        set rows [lmap l [split [dict get $r report] \n] { expr {[regexp {^\| (intake|build|template|drc) \| (\S+) \|} $l -> k v] ? "$k=$v" : [continue]} }]
        list $rows [lrange [verdict $r] 0 1]
    } -result [list {intake=pass build=pass template=pass drc=pass} [expr {$c eq "celab_tap_1" ? {pass -} : {fail lvs}}]]
}
foreach c $REFCELLS {
    test grade-1.handout.$c "the handout of $c is an assignment: size target, skeleton with the reference's sites and pins" -body {
        set f [open [file join $::ROOT cells $c README.md]]; set x [read $f]; close $f
        set sk [readme_skeleton $c]
        regexp {variable sites (\d+)} $sk -> n
        set pins [regexp -all -inline {\mpin (\w+)} $sk]
        set pins [lsort [lmap {- p} $pins { set p }]]
        set ref [lsort [lmap p [::celab::grade::ref_pins $c [file join $::ROOT build gds $c.gds]] { expr {$p in {VDD VSS} ? [continue] : $p} }]]
        set want [::celab::main::sites_of [file join $::ROOT build gds $c.gds] $c]
        list [expr {$n == $want}] [expr {$pins eq $ref}] \
            [regexp {## Size target.*\*\*(\d+) sites\*\*} $x -> t] [expr {$t == $want}] \
            [regexp {## What to hand in} $x] [regexp {## Commands a generator may use} $x] \
            [regexp {tclsh bin/celab grade} $x] [regexp {pass-smaller} $x]
    } -result {1 1 1 1 1 1 1 1}
}
test grade-1.forms "one answer as a gencell .tcl, a hierarchical gencell .mag and a .gds grades alike" -body {
    lmap k {tcl mag gds} {
        set r [dict get $R form:$k]
        regexp {klayout=(\w+) netgen=(\w+)} [dict get $r report] -> kl ng
        list $k [lindex [verdict $r] 0] [regexp -inline {sites=\S+} [dict get $r line]] $kl $ng
    }
} -result {{tcl pass sites=4 match match} {mag pass sites=4 match match} {gds pass sites=4 match match}}
test grade-1.forms-bad "a .mag whose device subcell was edited, or handed in without it, fails at build" -body {
    lmap k {edited missing} { lrange [verdict [dict get $R form:$k]] 0 1 }
} -result {{fail build} {fail build}}
test grade-1.forms-reason "the reasons of the two bad .mag forms" -body {
    list [string match "*the kit generator makes another cell*" [lindex [verdict [dict get $R form:edited]] 2]] \
         [string match "*hand in sg13_lv_nmos_*.mag beside it*" [lindex [verdict [dict get $R form:missing]] 2]]
} -result {1 1}

# (the staff generators graded as student files: grade-1.<cell> above)
testConstraint pngpy [file exists [file join $::ROOT checks png.py]]
foreach c {celab_tap_1 celab_decap_1} {
    test grade-2.$c.png "the report of $c has the layout's picture" -constraints pngpy -body {
        file exists [file join [scratch ref:$c] $c.png]
    } -result 1
}
dict for {name v} $HOSTILE {
    lassign $v sub exp
    test grade-3.$name "hostile/careless [file tail $sub]: [dict get $exp grade] at [dict get $exp check]" -body {
        set out [expect_ok [dict get $R hostile:$name] $exp]
        if {[dict exists $exp absent] && [file exists [dict get $exp absent]]} { append out "; [dict get $exp absent] was written" }
        if {[dict exists $exp present] && ![file exists [dict get $exp present]]} { append out "; [dict get $exp present] was deleted" }
        set out
    } -result ok
}

dict for {name exp} $GDSEXP {
    test grade-4.$name "made at test time: $name: [dict get $exp grade] at [dict get $exp check]" -body {
        expect_ok [dict get $R gds:$name] $exp
    } -result ok
}

foreach c $REFCELLS {
    test grade-5.$c.cases "$c has committed broken answers: larger (area), drc_spacing (DRC), an LVS error" -body {
        set have [lmap e [glob -nocomplain [file join $CASES $c *.expect]] { dict get [read_dict $e] check }]
        list [expr {"area" in $have}] [expr {"drc" in $have}] [expr {"lvs" in $have}]
    } -result {1 1 1}
    test grade-5.$c.current "the committed cases of $c are what make_cases.tcl makes from the reference now" -body {
        set bad {}
        foreach f [lsort [glob -nocomplain -directory [file join $WORK generated $c] *]] {
            set g [file join $CASES $c [file tail $f]]
            if {![file exists $g] || [read_dict $f] ne [read_dict $g]} { lappend bad [file tail $f] }
        }
        set bad
    } -result {}
}
foreach {k v} $BROKEN {
    lassign $v sub exp
    test grade-5.$k "broken answer $k: [dict get $exp grade] at [dict get $exp check]" -body {
        expect_ok [dict get $R broken:$k] $exp
    } -result ok
}

test grade-6.1 {nothing written outside the scratch folders (repository top level, /tmp sentinels)} -body {
    list [lmap p $after { expr {$p in $before ? [continue] : [file tail $p]} }] \
        [file exists /tmp/celab_hostile_exec] [file exists /tmp/celab_hostile_open] \
        [file exists /tmp/celab_hostile_magic.gds] [file exists /tmp/celab_hostile_file]
} -result {{} 0 0 0 1}

test grade-6.2 {every grade wrote report.md with the table in its own scratch folder} -body {
    set bad {}
    dict for {k r} $R {
        if {![string match "*| check | result | reason | figures |*" [dict get $r report]]} { lappend bad $k }
    }
    set bad
} -result {}

# csv_rows: the rows of a summary.csv (after its header), first four fields
proc csv_rows {path} {
    lmap r [lrange [split [read_dict $path] \n] 1 end] { lrange [split $r ,] 0 3 }
}
test grade-7.1 {grade-all: files and per-student subfolders, -out, summary.md and .csv with the failing check and its reason} -setup {
    set d [file join $WORK class]
    file delete -force $d [file join $WORK classout]
    file mkdir $d $d/bob $d/dave $d/erin
    file copy [file join $::ROOT cells celab_tap_1 celab_tap_1.tcl] $d/alice.tcl
    file copy [file join $CASES hostile syntax.tcl] $d/bob/nand.tcl
    file copy [file join $CASES hostile text.notgds] $d/carol.gds
    file copy [file join $CASES hostile syntax.tcl] $d/dave/a.tcl
    file copy [file join $CASES hostile empty.tcl] $d/dave/b.tcl
} -body {
    set out [exec tclsh $::CELAB grade-all celab_tap_1 $d -out [file join $WORK classout] 2>@1]
    set csv [file join $WORK classout summary.csv]
    set md [read_dict [file join $WORK classout summary.md]]
    list [csv_rows $csv] [regexp {\| bob \| fail \| - \| build \| Tcl error} $md] \
        [regexp {\| dave \| fail \| - \| intake \| more than one submission file: a.tcl, b.tcl} $md] \
        [regexp {\| erin \| fail \| - \| intake \| no .tcl, .mag or .gds file} $md] \
        [file exists [file join $WORK classout alice report.md]]
} -result {{{alice pass 2 -} {bob fail - build} {carol fail - intake} {dave fail - intake} {erin fail - intake}} 1 1 1 1}

test grade-7.2 {grade-all without -out: each class run gets its own folder; make's build/grade is not touched} -setup {
    set d [file join $WORK class2]
    file delete -force $d
    file mkdir $d
    file copy [file join $CASES hostile syntax.tcl] $d/zoe.tcl
    set mk [file join $::ROOT build grade celab_tap_1]
    set before [lsort [glob -nocomplain -directory $mk *]]
} -body {
    set o1 [exec tclsh $::CELAB grade-all celab_tap_1 $d 2>@1]
    set o2 [exec tclsh $::CELAB grade-all celab_tap_1 $d 2>@1]
    regexp -line {^summary: (\S+)} $o1 -> s1
    regexp -line {^summary: (\S+)} $o2 -> s2
    list [expr {$s1 ne $s2}] [file exists $s1] [file exists $s2] \
        [string match [file join $::ROOT build class celab_tap_1]/* $s1] \
        [expr {[lsort [glob -nocomplain -directory $mk *]] eq $before}]
} -result {1 1 1 1 1}

# ---- fair and strict (issue 11): accepted netlists, series-order hint,
#      simulation after a failed LVS, abutment, kit copies -----------------
foreach c {celab_rostage_1 celab_rostage_2 celab_rostage_4} {
    test grade-8.1.$c "a valid $c with its series stack in the other order passes, naming the accepted netlist" -body {
        set r [dict get $R broken:$c:stack_swapped]
        list [lindex [verdict $r] 0] [regexp {matches alt/stack_swapped.cdl \(a netlist the lab accepts} [dict get $r report]]
    } -result {pass 1}
}
test grade-8.2 {an LVS failure from series order alone says so; another LVS failure does not} -body {
    set ss [dict get $R broken:celab_rostage_1:stack_swapped dir]
    set st [dict create dir $ss gds [file join $ss gds celab_rostage_1.gds] cell celab_rostage_1]
    set h1 [::celab::grade::series_hint $st [file join $::ROOT cells celab_rostage_1 celab_rostage_1.cdl]]
    set sw [dict get $R broken:celab_alarm_1:swap_set_reset dir]
    set st [dict create dir $sw gds [file join $sw gds celab_alarm_1.gds] cell celab_alarm_1]
    set h2 [::celab::grade::series_hint $st [file join $::ROOT cells celab_alarm_1 celab_alarm_1.cdl]]
    list [regexp {matches the reference with gates EN and A swapped in the series stack of MN1/MN0: your stack order differs} $h1] $h2
} -result {1 {}}
test grade-8.3 {a failed LVS still runs the extracted layout through the bench and names the first wrong vector} -body {
    set rep [dict get $R broken:celab_alarm_1:swap_set_reset report]
    regexp {simulation of the extracted layout, typ \([^)]*\): \d+ mismatches, first step \d+ \([A-Z_]+=[01]} $rep
} -result 1
test grade-8.4 {a TRNG latch whose imbalance resolves to 0 passes (the reference resolves to 1)} -body {
    # falls_zero_painted: the painted reference of before issue 11 with a
    # plate on node A (the generator-built reference with the same plate
    # still resolves to 1: falls_zero); its Q at the first resolved step
    set r [dict get $R broken:celab_mtrng_1:falls_zero_painted]
    set q ""
    set lg [file join [dict get $r dir] sim typ celab_mtrng_1.log]
    if {[file exists $lg]} { regexp -line {^s2_q\s+=\s+(\S+)} [read_dict $lg] -> q }
    list [lindex [verdict $r] 0] [regexp {Q expected 1} [dict get $r report]] [expr {$q ne "" && $q < 0.1}]
} -result {pass 0 1}
test grade-8.5 {a cell clean alone but with M1.b errors beside kit cells and itself fails at abut, with places} -body {
    set r [dict get $R broken:celab_rostage_1:edge_pin]
    list [lrange [verdict $r] 0 1] [regexp {abut \| fail \| 4 DRC error\(s\) in the abutment array .*M1\.b at [0-9.]+,[0-9.]+ um} [dict get $r report]] \
        [regexp {## DRC errors: the cell beside kit cells} [dict get $r report]]
} -result {{fail abut} 1 1}
test grade-8.6 {a DRC failure lists each error with its rule, the deck's text and x,y; the picture is drawn} -body {
    set r [dict get $R broken:celab_rostage_1:drc_spacing]
    list [regexp {drc \| fail \| 1 DRC error\(s\): M1.b at [0-9.]+,[0-9.]+ um in celab_rostage_1 \(M1.b: Min. Metal1 space} [dict get $r report]] \
        [file exists [file join [dict get $r dir] celab_rostage_1.png]] [file exists [file join [dict get $r dir] drc markers.txt]]
} -result {1 1 1}

test grade-9.1 {a batched DRC that fails loses no grade: each submission runs its own DRC} -setup {
    # the batch of this class fails (as a twice-incomplete run would); a
    # single submission's own run (two jobs) is left as it is
    rename ::celab::main::drc_batch ::celab::main::drc_batch_real
    proc ::celab::main::drc_batch {jobs dir} {
        if {[llength $jobs] > 2} { error "batched DRC failed: batch0: simulated" }
        ::celab::main::drc_batch_real $jobs $dir
    }
} -body {
    set F [grade_batch [list [list fb:ref celab_rostage_1 [file join $::ROOT cells celab_rostage_1 celab_rostage_1.tcl]] \
                             [list fb:spacing celab_rostage_1 [file join $CASES celab_rostage_1 drc_spacing.tcl]]]]
    list [lrange [verdict [dict get $F fb:ref]] 0 1] [lrange [verdict [dict get $F fb:spacing]] 0 1] \
        [file exists [file join [dict get $F fb:ref dir] drc batch0 result.txt]]
} -cleanup {
    rename ::celab::main::drc_batch {}
    rename ::celab::main::drc_batch_real ::celab::main::drc_batch
} -result {{pass -} {fail drc} 1}

cleanupTests
