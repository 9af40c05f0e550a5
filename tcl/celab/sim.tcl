# tcl/celab/sim.tcl -- post-extraction simulation, kit comparison, ring oscillator
#
#   celab sim <cell>       functional check of the extracted netlist at the typical
#                          and slow corners against the cell's Verilog model
#   celab compare <cell>   area, delay and leakage beside the kit cell of the same
#                          function -> reports/<cell>_compare.md
#   celab ring             ring oscillator of extracted celab_rostage_1 stages beside
#                          a ring of kit sg13g2_nand2_1 -> reports/ring.md
#
# ngspice runs in build/sim/... with a copy of the kit's .spiceinit beside the deck
# (the .spiceinit sets the model search path and loads the PSP OSDI models from
# $PDK_ROOT/$PDK); decks read `.lib cornerMOSlv.lib <section>`.
# Expected values always come from the cell's Verilog model run in Icarus on the
# same step sequence that drives ngspice; nothing is typed twice.
#
# Sequence files (sequential cells): cells/<cell>/bench/<cell>.seq
#     # comment                     '#' to end of line is ignored
#     inputs D CLK RESET_B          first line: every input of the Verilog model,
#                                   in the order the step lines give them
#     0 0 0                         one step: a 0/1 per input, held sim_step ns
#     1 0 1 sample                  'sample': compare every output at the end of
#                                   this step (Icarus value vs ngspice voltage)
#     1 1 resolved                  'resolved': a step whose outcome device mismatch
#                                   decides (power-up bit, arbiter race, TRNG): every
#                                   output must be full swing either way, and a Q,
#                                   Q_N pair complementary; the model is not asked.
#                                   A bench with such steps injects T(sim_resolve_na)
#                                   into the first output as the mismatch (a
#                                   noiseless symmetric netlist never resolves).
#                                   A race gets two steps: the edge that starts
#                                   it unsampled, then 'resolved' (a balanced
#                                   srpuf_1 pair read Q_N 0.217 to 0.230 V after
#                                   one step at mos_ss, over the 0.216 V bound,
#                                   and 2e-5 V after two: measured)
#     1 1 held                      'held': full swing and the same outputs as at
#                                   the last 'resolved' step (the bit is kept)
#   Inputs that change in a step all ramp together at the start of the step, so
#   change a data input and its clock in different steps (setup/hold is the
#   author's job). Every 'sample' output must be 0 or 1 in the model (no x).
#
# Kit pairing for compare: cells/<cell>/bench/<cell>.kit
#     kit sg13g2_nand2_1            kit cell of the same function
#     pin A A                       lab pin -> kit pin, one line per signal pin
#     arc CLK Q                     optional: arcs to measure (default: every
#                                   input -> output pair that the model shows)
#
# Pass criterion (check): at each sampled step an output is read as 1 when
# v > VDD*(0.5+sim_margin), as 0 when v < VDD*(0.5-sim_margin) (sim_margin 0.30:
# 0.8 VDD / 0.2 VDD); anything between, or a value different from Icarus, fails.

namespace eval ::celab::sim {
    variable supplies_hi {VDD VPWR VCC}
    variable supplies_lo {VSS VGND GND}
}
namespace eval ::celab::cmd {}

#-----------------------------------------------------------------------
# root / T: repository root and a template value
#   name   key of ::celab::T
# result: the path / value (error when the template lacks it)
#-----------------------------------------------------------------------
proc ::celab::sim::root {} {
    if {[info exists ::celab::main::root] && $::celab::main::root ne ""} { return $::celab::main::root }
    return [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
proc ::celab::sim::T {name} {
    if {![info exists ::celab::T($name)]} {
        source [file join [root] tech celab.tcl]
    }
    if {![info exists ::celab::T($name)]} { error "tech/celab.tcl has no $name" }
    return $::celab::T($name)
}

#-----------------------------------------------------------------------
# corner: model section, supply and temperature of a named corner
#   name   typ | slow
#   cell   the cell simulated: a cell of T(hv_cells) gets the 3.3 V corner
#          (cornerMOShv.lib, T(hv_vdd) / T(hv_vdd_slow)); default 1.2 V
# result: dict name lib vdd temp (and libfile cornerMOShv.lib for 3.3 V)
#-----------------------------------------------------------------------
proc ::celab::sim::corner {name {cell ""}} {
    if {$cell ne "" && [hv $cell]} {
        switch -- $name {
            typ  { return [dict create name typ  lib [T hv_mos_typ]  vdd [T hv_vdd]      temp [T temp]      libfile cornerMOShv.lib] }
            slow { return [dict create name slow lib [T hv_mos_slow] vdd [T hv_vdd_slow] temp [T temp_slow] libfile cornerMOShv.lib] }
            default { error "unknown corner $name (typ|slow)" }
        }
    }
    switch -- $name {
        typ  { return [dict create name typ  lib [T mos_typ]  vdd [T vdd]      temp [T temp]] }
        slow { return [dict create name slow lib [T mos_slow] vdd [T vdd_slow] temp [T temp_slow]] }
        default { error "unknown corner $name (typ|slow)" }
    }
}

#-----------------------------------------------------------------------
# hv: is a cell on the 3.3 V thick-oxide template (T(hv_cells))?
#   cell   cell name
# result: 1 or 0
#-----------------------------------------------------------------------
proc ::celab::sim::hv {cell} {
    return [expr {$cell in [T hv_cells]}]
}

#-----------------------------------------------------------------------
# tv: a template value of a cell's row (T(hv_<name>) for a 3.3 V cell)
#   cell name   cell and template key (site_w, row_h, ...)
# result: the value
#-----------------------------------------------------------------------
proc ::celab::sim::tv {cell name} {
    if {[hv $cell] && [info exists ::celab::T(hv_$name)]} { return $::celab::T(hv_$name) }
    return [T $name]
}

#-----------------------------------------------------------------------
# subckt_ports: port list of a subcircuit, in the order of its .subckt line
#   netlist  SPICE file
#   subckt   subcircuit name
# result: list of port names (continuation lines joined)
#-----------------------------------------------------------------------
proc ::celab::sim::subckt_ports {netlist subckt} {
    set f [open $netlist]; set text [read $f]; close $f
    set text [regsub -all {\n\+} $text " "]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] &&
            [string equal -nocase $name $subckt]} {
            set ports {}
            foreach w [regsub -all {\s+} [string trim $rest] " "] {
                if {[string first = $w] >= 0} break
                lappend ports $w
            }
            return [split [join $ports " "] " "]
        }
    }
    error "$netlist has no .subckt $subckt"
}

#-----------------------------------------------------------------------
# strip_comments: Verilog text without // and /* */ comments (whichever
#       opens first wins, so "//****" lines are line comments)
#   text   Verilog source
# result: the text with comments removed
#-----------------------------------------------------------------------
proc ::celab::sim::strip_comments {text} {
    set out ""; set i 0
    while {[regexp -indices -start $i {//|/\*} $text m]} {
        set a [lindex $m 0]
        append out [string range $text $i [expr {$a - 1}]]
        if {[string index $text [expr {$a + 1}]] eq "/"} {
            set e [string first \n $text $a]
        } else {
            set e [string first "*/" $text [expr {$a + 2}]]
            if {$e >= 0} { incr e 2 }
        }
        if {$e < 0} { return $out }
        set i $e
    }
    append out [string range $text $i end]
    return $out
}

#-----------------------------------------------------------------------
# vmodel: inputs and outputs of a Verilog module
#   vfile   Verilog file
#   module  module name
# result: dict inputs {..} outputs {..} supplies {..} seq 0|1 (seq: the model
#         has an always block or a UDP instance, i.e. may hold state)
#-----------------------------------------------------------------------
proc ::celab::sim::vmodel {vfile module} {
    variable supplies_hi; variable supplies_lo
    set f [open $vfile]; set text [read $f]; close $f
    set text [strip_comments $text]
    if {![regexp -indices "\\ymodule\\s+$module\\y" $text m]} { error "$vfile has no module $module" }
    set e [string first endmodule $text [lindex $m 1]]
    if {$e < 0} { error "$vfile: module $module has no endmodule" }
    set body [string range $text [expr {[lindex $m 1] + 1}] [expr {$e - 1}]]
    set ins {}; set outs {}; set sup {}
    # each direction keyword owns the text up to the next keyword, ';' or ')'
    set body [string map {( ; ) ;} $body]
    set marks [regexp -all -inline -indices {\y(?:input|output|inout)\y} $body]
    set decls {}
    foreach m $marks nx [lrange $marks 1 end] {
        set a [lindex $m 0]
        set e [expr {$nx eq "" ? [string length $body] : [lindex $nx 0]}]
        set t [string range $body $a [expr {$e - 1}]]
        set t [lindex [split $t ";"] 0]
        regexp {^(\w+)(.*)$} $t -> dir rest
        lappend decls $dir $rest
    }
    foreach {dir rest} $decls {
        if {[regexp {\[} $rest]} { error "$vfile: vector port '$dir$rest' not supported" }
        regsub -all {\y(wire|reg|logic|signed)\y} $rest "" rest
        foreach n [split $rest ,] {
            set n [string trim $n]
            if {$n eq ""} continue
            if {[string toupper $n] in [concat $supplies_hi $supplies_lo]} { lappend sup $n; continue }
            switch $dir { input { lappend ins $n } output { lappend outs $n } inout { lappend sup $n } }
        }
    }
    if {![llength $outs]} { error "$vfile: module $module has no output" }
    set seq [regexp {\yalways\y|\yinitial\y} $body]
    # UDP instances (kit style) are sequential when the UDP is
    set ut $text
    if {[regexp {\yihp_\w+} $body]} { set f [open [kit_udp]]; append ut [read $f]; close $f }
    foreach m [regexp -all -inline -indices {\yprimitive\s+\w+} $ut] {
        set a [lindex $m 0]
        set u [lindex [string range $ut {*}$m] 1]
        set e [string first endprimitive $ut $a]
        if {[regexp {\yreg\y} [string range $ut $a $e]] && [regexp "\\y$u\\y" $body]} { set seq 1 }
    }
    return [dict create inputs $ins outputs $outs supplies $sup seq $seq]
}

#-----------------------------------------------------------------------
# euler_steps: a step sequence through every input vector and every
#       single-input transition (Euler circuit of the directed n-cube)
#   n   number of inputs
# result: list of vectors (lists of 0/1, first input first), starting and
#         ending at all zeros; 1 + n*2^n steps
#-----------------------------------------------------------------------
proc ::celab::sim::euler_steps {n} {
    if {$n == 0} { return [list {}] }
    set N [expr {1 << $n}]
    for {set v 0} {$v < $N} {incr v} { set next($v) 0 }
    # Hierholzer: each vertex uses its out-edges (flip bit 0..n-1) in order
    set stack [list 0]; set circ {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        if {$next($v) < $n} {
            set b $next($v); incr next($v)
            lappend stack [expr {$v ^ (1 << $b)}]
        } else {
            lappend circ $v
            set stack [lrange $stack 0 end-1]
        }
    }
    set steps {}
    foreach v [lreverse $circ] {
        set vec {}
        for {set i 0} {$i < $n} {incr i} { lappend vec [expr {($v >> ($n - 1 - $i)) & 1}] }
        lappend steps $vec
    }
    return $steps
}

#-----------------------------------------------------------------------
# read_seq: a sequence file (format in the file header)
#   file    path
#   inputs  inputs of the model (each must be named once)
# result: dict steps {vec ...} sample {0|1|R|H ...}; vec in the model's input order
#-----------------------------------------------------------------------
proc ::celab::sim::read_seq {file inputs} {
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set order {}; set steps {}; set sample {}; set ln 0
    foreach line $lines {
        incr ln
        regsub {#.*$} $line "" line
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        if {[lindex $w 0] eq "inputs"} {
            set order [lrange $w 1 end]
            foreach i $inputs { if {$i ni $order} { error "$file:$ln: input $i missing from 'inputs'" } }
            foreach i $order { if {$i ni $inputs} { error "$file:$ln: $i is not an input of the model" } }
            continue
        }
        if {![llength $order]} { error "$file:$ln: 'inputs' line must come first" }
        set s 0
        switch -- [lindex $w end] {
            sample   { set s 1; set w [lrange $w 0 end-1] }
            resolved { set s R; set w [lrange $w 0 end-1] }
            held     { set s H; set w [lrange $w 0 end-1] }
        }
        if {[llength $w] != [llength $order]} { error "$file:$ln: [llength $w] values for [llength $order] inputs" }
        foreach v $w { if {$v ni {0 1}} { error "$file:$ln: value '$v' is not 0 or 1" } }
        set vec {}
        foreach i $inputs { lappend vec [lindex $w [lsearch -exact $order $i]] }
        lappend steps $vec; lappend sample $s
    }
    if {![llength $steps]} { error "$file: no steps" }
    if {[lsearch -not $sample 0] < 0} { error "$file: no sampled step (sample, resolved or held)" }
    if {[lsearch $sample H] >= 0 && [lsearch $sample H] < [lsearch $sample R]} { error "$file: 'held' before any 'resolved' step" }
    return [dict create steps $steps sample $sample]
}

#-----------------------------------------------------------------------
# icarus: run a Verilog model on a step sequence
#   vfile module   model file and module
#   model          dict from vmodel
#   steps          list of input vectors (model input order)
#   dir            work folder
#   ?files?        extra Verilog files (kit UDPs and the like)
# result: list, per step, of the output values at its end (list of 0/1/x/z)
#-----------------------------------------------------------------------
proc ::celab::sim::icarus {vfile module model steps dir {files {}}} {
    variable supplies_hi
    file mkdir $dir
    set ins [dict get $model inputs]; set outs [dict get $model outputs]
    set ps [expr {round([T sim_step] * 1000)}]
    set tb "`timescale 1ps/1ps\nmodule celab_tb;\n"
    foreach i $ins { append tb "  reg $i;\n" }
    foreach o $outs { append tb "  wire $o;\n" }
    set conn {}
    foreach p [concat $ins $outs] { lappend conn ".$p\($p\)" }
    foreach s [dict get $model supplies] {
        set kind [expr {[string toupper $s] in $supplies_hi ? "supply1" : "supply0"}]
        append tb "  $kind $s;\n"
        lappend conn ".$s\($s\)"
    }
    append tb "  $module dut([join $conn {, }]);\n  initial begin\n"
    set fmt [join [lrange [lrepeat [llength $outs] %b] 0 end] " "]
    set k 0
    foreach vec $steps {
        set as {}
        foreach i $ins v $vec { if {$i ne ""} { lappend as "$i = 1'b$v;" } }
        append tb "    [join $as { }] #[expr {$ps - 1}] \$display(\"S $k $fmt\", [join $outs {, }]); #1;\n"
        incr k
    }
    append tb "    \$finish;\n  end\nendmodule\n"
    set tbf [file join $dir tb_$module.[pid].v]
    set f [open $tbf w]; puts -nonewline $f $tb; close $f
    # kit-style models call the kit's UDPs (ihp_mux2, ...): read them in place
    set f [open $vfile]; set vt [read $f]; close $f
    if {[regexp {\yihp_\w+} $vt] && ![regexp {\yprimitive\y} $vt]} { lappend files [kit_udp] }
    set exe [file join $dir tb_$module.[pid].vvp]
    if {[catch {exec iverilog -g2012 -s celab_tb -DFUNCTIONAL -o $exe $tbf $vfile {*}$files 2>@1} msg]} {
        error "iverilog failed on $vfile: $msg"
    }
    set out [exec vvp -n $exe]
    file delete $exe
    file rename -force $tbf [file join $dir tb_$module.v]
    set res [lrepeat [llength $steps] {}]
    foreach {- k vals} [regexp -all -inline -line {^S (\d+) (.*)$} $out] {
        lset res $k [split [string trim $vals] " "]
    }
    return $res
}

#-----------------------------------------------------------------------
# pwl: PWL source text for one input over a step sequence
#   vals    the input's value per step (0/1)
#   vdd     supply, V
#   step    step length, ns
#   ramp    0-100% ramp, ns (starts at the beginning of a step)
# result: "PWL(...)" text
#-----------------------------------------------------------------------
proc ::celab::sim::pwl {vals vdd step ramp} {
    set prev [lindex $vals 0]
    set pts [list 0 [expr {$prev * $vdd}]]
    set k 0
    foreach v $vals {
        if {$k > 0 && $v != $prev} {
            set t0 [expr {$k * $step}]
            lappend pts [format %.4gn $t0] [expr {$prev * $vdd}] [format %.4gn [expr {$t0 + $ramp}]] [expr {$v * $vdd}]
        }
        set prev $v; incr k
    }
    return "PWL([join $pts { }])"
}

#-----------------------------------------------------------------------
# port_nodes: deck node of every subckt port
#   ports    subckt ports in order
#   inputs outputs   signal pins (names as in ports, case-insensitive)
# result: list of node names in port order (supplies vdd / 0)
#-----------------------------------------------------------------------
proc ::celab::sim::port_nodes {ports inputs outputs {prefix ""}} {
    variable supplies_hi; variable supplies_lo
    set nodes {}
    foreach p $ports {
        set u [string toupper $p]
        if {$u in $supplies_hi} { lappend nodes vdd; continue }
        if {$u in $supplies_lo || $u in {VSUBS SUB}} { lappend nodes 0; continue }
        set hit 0
        foreach s [concat $inputs $outputs] {
            if {[string equal -nocase $s $p]} { lappend nodes "${prefix}[string tolower $s]"; set hit 1; break }
        }
        if {!$hit} { error "port $p is neither a pin of the Verilog model nor a supply" }
    }
    foreach s [concat $inputs $outputs] {
        if {[lsearch -nocase -exact $ports $s] < 0} { error "pin $s of the model is not a port of the netlist ([join $ports { }])" }
    }
    return $nodes
}

#-----------------------------------------------------------------------
# spice_run: write a deck and run ngspice in its folder
#   dir     run folder (the kit .spiceinit is copied into it)
#   name    deck base name
#   text    deck text
# result: dict of .meas results (lower-case name -> number); error when
#         ngspice fails or prints no measurement
#-----------------------------------------------------------------------
proc ::celab::sim::spice_run {dir name text} {
    file mkdir $dir
    set pdk [::celab::main::pdk]
    file copy -force [file join $pdk libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    # private file names while running (several sessions may run the same
    # cell at once), renamed to <name>.sp / <name>.log afterwards
    set tmp $name.[pid]
    set f [open [file join $dir $tmp.sp] w]; puts -nonewline $f $text; close $f
    set ::env(PDK) [T pdk]
    # one OpenMP thread a run: OMP_THREAD_LIMIT, set in main.tcl
    set here [pwd]
    cd $dir
    set st [catch {exec ngspice -b $tmp.sp >& $tmp.log} msg]
    cd $here
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    file rename -force [file join $dir $tmp.sp] $deck
    file rename -force [file join $dir $tmp.log] $log
    set f [open $log]; set out [read $f]; close $f
    set res [dict create]
    foreach {- n v} [regexp -all -inline -line {^(\w+)\s+=\s+([-+0-9.eE]+)} $out] {
        dict set res [string tolower $n] $v
    }
    if {![dict size $res]} {
        set why [lindex [regexp -inline -line {^.*[Ee]rror.*$} $out] 0]
        error "ngspice gave no results for $deck: $why (see $log)"
    }
    return $res
}

#-----------------------------------------------------------------------
# deck_head: common deck lines
#   corner   dict from corner
#   incs     SPICE files to .include
# result: deck text
#-----------------------------------------------------------------------
proc ::celab::sim::deck_head {title corner incs} {
    set lf [expr {[dict exists $corner libfile] ? [dict get $corner libfile] : "cornerMOSlv.lib"}]
    set d "* $title\n.lib $lf [dict get $corner lib]\n"
    foreach i $incs { append d ".include [file normalize $i]\n" }
    append d ".temp [dict get $corner temp]\n.options nomod noacct\n"
    append d "Vdd vdd 0 [dict get $corner vdd]\n"
    return $d
}

#-----------------------------------------------------------------------
# check: functional check of a netlist against the cell's Verilog model
#   cell     cell (module and subckt name)
#   netlist  SPICE netlist holding .subckt <cell> (Magic ext2spice output)
#   dir      work folder (build/...)
#   args     -v <file>   Verilog model (default cells/<cell>/<cell>.v)
#            -seq <file> sequence (default cells/<cell>/bench/<cell>.seq if any)
#            -corners {typ slow}
# result: dict pass 0|1 reason <text> corners {typ {pass reason steps seconds} ...}
#-----------------------------------------------------------------------
proc ::celab::sim::check {cell netlist dir args} {
    set r [root]
    set o [dict merge [dict create -v [file join $r cells $cell $cell.v] \
                          -seq [file join $r cells $cell bench $cell.seq] -corners {typ slow}] $args]
    set vfile [dict get $o -v]
    if {![file exists $vfile]} { return [dict create pass 0 reason "no Verilog model $vfile" corners {}] }
    if {![file exists $netlist]} { return [dict create pass 0 reason "no netlist $netlist" corners {}] }
    set model [vmodel $vfile $cell]
    set ins [dict get $model inputs]; set outs [dict get $model outputs]
    if {[file exists [dict get $o -seq]]} {
        set s [read_seq [dict get $o -seq] $ins]
        set steps [dict get $s steps]; set sample [dict get $s sample]
        set kind "sequence [file tail [dict get $o -seq]]"
    } elseif {[dict get $model seq]} {
        return [dict create pass 0 reason "model holds state but [dict get $o -seq] is missing" corners {}]
    } else {
        set steps [euler_steps [llength $ins]]
        set sample [lrepeat [llength $steps] 1]
        set kind "all [expr {1 << [llength $ins]}] vectors, [expr {[llength $ins] << [llength $ins]}] single-input transitions"
    }
    set expect [icarus $vfile $cell $model $steps [file join $dir icarus]]
    set k 0
    foreach e $expect s $sample {
        if {$s eq "1" && ([llength $e] != [llength $outs] || [regexp {[xzXZ]} $e])} {
            return [dict create pass 0 reason "Verilog model gives '$e' for [join $outs ,] at step $k: fix the model or the sequence" corners {}]
        }
        incr k
    }
    set ports [subckt_ports $netlist $cell]
    set nodes [port_nodes $ports $ins $outs]
    set step [T sim_step]; set ramp [T sim_slew]; set m [T sim_margin]
    set all 1; set reasons {}; set cres [dict create]
    foreach cn [dict get $o -corners] {
        set c [corner $cn $cell]; set vdd [dict get $c vdd]
        set d [deck_head "celab sim $cell $cn" $c [list $netlist]]
        set j 0
        foreach i $ins {
            set vals [lmap v $steps {lindex $v $j}]
            append d "V_$i [string tolower $i] 0 [pwl $vals $vdd $step $ramp]\n"
            incr j
        }
        append d "Xdut [join $nodes { }] $cell\n"
        foreach out $outs { append d "Cl_$out [string tolower $out] 0 [T sim_load]p\n" }
        if {[lsearch $sample R] >= 0} {
            # the mismatch a real cell has: without it a symmetric extracted
            # netlist stays metastable in a noiseless simulation
            append d "I_mismatch 0 [string tolower [lindex $outs 0]] DC [T sim_resolve_na]n\n"
        }
        set k 0
        foreach s $sample {
            if {$s ne "0"} {
                foreach out $outs {
                    append d ".meas tran s${k}_[string tolower $out] find v([string tolower $out]) at=[format %.4gn [expr {($k + 1) * $step - 0.01}]]\n"
                }
            }
            incr k
        }
        set tstop [expr {[llength $steps] * $step}]
        append d ".tran 10p ${tstop}n\n.end\n"
        set t0 [clock milliseconds]
        if {[catch {spice_run [file join $dir $cn] $cell $d} res]} {
            dict set cres $cn [dict create pass 0 reason $res steps [llength $steps] seconds 0]
            set all 0; lappend reasons "$cn: $res"; continue
        }
        set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
        set bad [judge $res $sample $steps $expect $ins $outs $vdd $m]
        set pass [expr {[llength $bad] == 0}]
        set why [expr {$pass ? "[llength [lsearch -all -not $sample 0]] samples match" : "[llength $bad] mismatches, first [lindex $bad 0]"}]
        dict set cres $cn [dict create pass $pass reason $why steps [llength $steps] seconds $secs]
        if {!$pass} { set all 0; lappend reasons "$cn ([dict get $c vdd] V [dict get $c temp] C): $why" }
    }
    set reason [expr {$all ? "$kind match at [join [dict get $o -corners] { and }] corners" : [join $reasons "; "]}]
    return [dict create pass $all reason $reason corners $cres]
}

#-----------------------------------------------------------------------
# judge: the sampled outputs of one ngspice run against what each step asks
#   res      .meas results (s<k>_<out> -> V);  sample  0|1|R|H per step
#   steps expect ins outs   input vectors, model outputs, names
#   vdd m    supply and T(sim_margin)
# result: list of "step k (inputs): what is wrong" (empty: all good)
#-----------------------------------------------------------------------
proc ::celab::sim::judge {res sample steps expect ins outs vdd m} {
    set bad {}
    set k 0
    set kept {}
    foreach s $sample vec $steps e $expect {
        if {$s ne "0"} {
            set vs [join [lmap i $ins x $vec {string cat $i = $x}] " "]
            set got {}
            foreach out $outs {
                set key s${k}_[string tolower $out]
                if {![dict exists $res $key]} { lappend bad "step $k: no sample of $out"; lappend got ?; continue }
                set v [dict get $res $key]
                set g [expr {$v > $vdd * (0.5 + $m) ? 1 : ($v < $vdd * (0.5 - $m) ? 0 : "?")}]
                lappend got $g
                if {$s eq "1" && $g ne [lindex $e [lsearch -exact $outs $out]]} {
                    lappend bad [format "step %d (%s): %s expected %s, got %.3f V" $k $vs $out [lindex $e [lsearch -exact $outs $out]] $v]
                } elseif {$s ne "1" && $g eq "?"} {
                    lappend bad [format "step %d (%s): %s not resolved, %.3f V (between %.2f and %.2f V)" $k $vs $out $v \
                                     [expr {$vdd * (0.5 - $m)}] [expr {$vdd * (0.5 + $m)}]]
                }
            }
            set q [lsearch -exact $outs Q]; set qn [lsearch -exact $outs Q_N]
            if {$s eq "R" && $q >= 0 && $qn >= 0 && "?" ni $got && [lindex $got $q] eq [lindex $got $qn]} {
                lappend bad "step $k ($vs): Q and Q_N both [lindex $got $q], not a complementary pair"
            }
            if {$s eq "R"} { set kept $got }
            if {$s eq "H" && "?" ni $got && $got ne $kept} {
                lappend bad "step $k ($vs): [join $outs ,] [join $got ,] changed from [join $kept ,] (the bit must be held)"
            }
        }
        incr k
    }
    return $bad
}

#-----------------------------------------------------------------------
# ensure_pex: the extracted netlist of a lab cell, building and extracting
#       when it is missing or older than the generator
#   cell   cell name
# result: path of build/ext/<cell>/<cell>_pex.spice
#-----------------------------------------------------------------------
proc ::celab::sim::ensure_pex {cell} {
    set r [root]
    set pex [file join $r build ext $cell ${cell}_pex.spice]
    set gen [file join $r cells $cell $cell.tcl]
    set mag [file join $r build mag $cell.mag]
    if {![file exists $mag] || ([file exists $gen] && [file mtime $gen] > [file mtime $mag])} {
        ::celab::main::build [list $cell]
    }
    if {![file exists $pex] || [file mtime $mag] > [file mtime $pex]} {
        ::celab::main::extract $cell
    }
    return $pex
}

#-----------------------------------------------------------------------
# cmd::sim: bin/celab sim <cell>...
# result: empty when every cell passes, an error naming the failing cells
#         otherwise (exit status 1); prints and saves "SIM <cell> pass|fail <reason>"
#-----------------------------------------------------------------------
proc ::celab::cmd::sim {args} {
    if {![llength $args]} { error "usage: celab sim <cell>..." }
    set bad {}
    foreach cell $args {
        set t0 [clock milliseconds]
        set pex [::celab::sim::ensure_pex $cell]
        set r [::celab::sim::check $cell $pex [file join [::celab::sim::root] build sim $cell]]
        set line "SIM $cell [expr {[dict get $r pass] ? "pass" : "fail"}] [dict get $r reason]"
        ::celab::main::save_result $cell sim $line
        puts $line
        puts [format "  (%.1f s)" [expr {([clock milliseconds] - $t0) / 1000.0}]]
        if {![dict get $r pass]} { lappend bad $cell }
    }
    # main.tcl's dispatcher turns a returned integer into TCL_RETURN inside its
    # catch (exit 1 even for 0), so: nothing on success, an error on failure
    if {[llength $bad]} { error "sim failed: [join $bad { }]" }
    return
}

#-----------------------------------------------------------------------
# truth: the model's outputs for every input vector (Icarus)
#   vfile module model dir
# result: dict "<vector>" -> output list
#-----------------------------------------------------------------------
proc ::celab::sim::truth {vfile module model dir} {
    set n [llength [dict get $model inputs]]
    set vecs {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set vec {}
        for {set i 0} {$i < $n} {incr i} { lappend vec [expr {($v >> ($n - 1 - $i)) & 1}] }
        lappend vecs $vec
    }
    set outs [icarus $vfile $module $model $vecs $dir]
    set t [dict create]
    foreach v $vecs o $outs { dict set t $v $o }
    return $t
}

#-----------------------------------------------------------------------
# comb_arcs: an arc spec for a combinational model: for every input->output
#       pair the first side-input setting under which the input controls the
#       output, steps side+in=0, in=1, in=0; leakage over every input vector
#   vfile module   Verilog model
#   dir            work folder
#   ?only?         list of {from to} pairs to keep (empty: all)
# result: arc spec dict inputs outputs arcs {{from to steps} ...} leak {vec ...}
#-----------------------------------------------------------------------
proc ::celab::sim::comb_arcs {vfile module dir {only {}}} {
    set model [vmodel $vfile $module]
    set ins [dict get $model inputs]; set outs [dict get $model outputs]
    set t [truth $vfile $module $model $dir]
    set arcs {}
    for {set ii 0} {$ii < [llength $ins]} {incr ii} {
        set i [lindex $ins $ii]
        for {set oi 0} {$oi < [llength $outs]} {incr oi} {
            set o [lindex $outs $oi]
            if {[llength $only] && [lsearch -exact $only [list $i $o]] < 0} continue
            dict for {vec ov} $t {
                if {[lindex $vec $ii] != 0} continue
                set v1 [lreplace $vec $ii $ii 1]
                if {[lindex $ov $oi] ne [lindex [dict get $t $v1] $oi]} {
                    lappend arcs [list $i $o [list $vec $v1 $vec]]
                    break
                }
            }
        }
    }
    return [dict create inputs $ins outputs $outs arcs $arcs leak [dict keys $t]]
}

#-----------------------------------------------------------------------
# measure: delay and leakage of one subcircuit at one corner
#   netlist  SPICE file with the subckt (used in place)
#   subckt   subcircuit name
#   ports    its ports in order (subckt_ports)
#   spec     arc spec: inputs {..} outputs {..} (pin names of this subckt)
#            arcs {{from to {vec vec ...}} ...}: step vectors (inputs order);
#              every step where 'from' changes is timed to 'to' 50%-50%
#            leak {vec ...}: static input states; leakage = VDD x VDD current
#              at the DC operating point of each state, averaged over states
#   corner   typ | slow
#   ?dir?    run folder
# result: dict rise <ns> fall <ns> (worst over arcs; output rising / falling)
#         leak_pw <pW> arcs {{from to rise fall} ...} seconds <s>
#-----------------------------------------------------------------------
proc ::celab::sim::measure {netlist subckt ports spec corner {dir ""}} {
    if {$dir eq ""} { set dir [file join [root] build meas $subckt $corner] }
    set c [corner $corner $subckt]; set vdd [dict get $c vdd]
    set ins [dict get $spec inputs]; set outs [dict get $spec outputs]
    set nodes [port_nodes $ports $ins $outs]
    # the input ramp: the Liberty slew is 20-80%, the PWL ramp 0-100%
    set ramp [expr {[T meas_slew] / ([T meas_slew_hi] - [T meas_slew_lo])}]
    set step [T meas_step]
    set steps {}; set timed {}
    foreach a [dict get $spec arcs] {
        lassign $a from to vecs
        set fi [lsearch -exact $ins $from]
        set prev ""
        foreach v $vecs {
            if {$prev ne "" && [lindex $v $fi] ne [lindex $prev $fi]} {
                lappend timed [list [llength $steps] $from $to [lindex $v $fi]]
            }
            lappend steps $v; set prev $v
        }
    }
    set d [deck_head "celab measure $subckt $corner" $c [list $netlist]]
    set j 0
    foreach i $ins {
        set vals [lmap v $steps {lindex $v $j}]
        append d "V_$i [string tolower $i] 0 [pwl $vals $vdd $step $ramp]\n"
        incr j
    }
    append d "Xdut [join $nodes { }] $subckt\n"
    foreach o $outs { append d "Cl_$o [string tolower $o] 0 [T meas_load]p\n" }
    set h [expr {$vdd / 2.0}]
    foreach tm $timed {
        lassign $tm k from to - 
        set t0 [format %.5gn [expr {$k * $step - 0.001}]]
        set t1 [format %.5gn [expr {($k + 1) * $step - 0.01}]]
        set f [string tolower $from]; set o [string tolower $to]
        append d ".meas tran d$k trig v($f) val=$h td=$t0 cross=1 targ v($o) val=$h td=$t0 cross=1\n"
        append d ".meas tran b$k find v($o) at=$t0\n.meas tran e$k find v($o) at=$t1\n"
    }
    # leakage: one more instance per static state, inputs on DC sources and its
    # own supply; the DC operating point (t=0 of the transient) is the static state
    set nl 0
    foreach v [dict get $spec leak] {
        set ln [lmap x [port_nodes $ports $ins $outs lk${nl}_] {expr {$x eq "vdd" ? "vddl$nl" : $x}}]
        append d "Vddl$nl vddl$nl 0 $vdd\n"
        foreach i $ins x $v { append d "Vl${nl}_$i lk${nl}_[string tolower $i] 0 [expr {$x * $vdd}]\n" }
        append d "Xl$nl [join $ln { }] $subckt\n"
        append d ".meas tran l$nl find i(Vddl$nl) at=0\n"
        incr nl
    }
    append d "\n.tran 2p [format %.5g [expr {[llength $steps] * $step}]]n\n.end\n"
    set t0 [clock milliseconds]
    set res [spice_run $dir $subckt $d]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set arcres {}; set rise {}; set fall {}
    foreach tm $timed {
        lassign $tm k from to
        if {![dict exists $res d$k]} continue
        set dl [expr {[dict get $res d$k] * 1e9}]
        set up [expr {[dict get $res e$k] > [dict get $res b$k]}]
        if {$up} { lappend rise $dl } else { lappend fall $dl }
        lappend arcres [list $from $to [expr {$up ? "rise" : "fall"}] $dl]
    }
    set lk {}
    for {set i 0} {$i < $nl} {incr i} { lappend lk [expr {-[dict get $res l$i] * $vdd * 1e12}] }
    set leak [expr {[llength $lk] ? [tcl::mathop::+ {*}$lk] / [llength $lk] : 0}]
    return [dict create rise [expr {[llength $rise] ? [tcl::mathfunc::max {*}$rise] : ""}] \
                fall [expr {[llength $fall] ? [tcl::mathfunc::max {*}$fall] : ""}] \
                leak_pw $leak arcs $arcres seconds $secs]
}

#-----------------------------------------------------------------------
# kit_spice / kit_area: the kit's SPICE library and a kit cell's LEF size
#   cell   kit cell name
# result: path / dict sites um2
#-----------------------------------------------------------------------
proc ::celab::sim::kit_udp {} {
    return [file join [::celab::main::pdk] libs.ref sg13g2_stdcell verilog sg13g2_udp.v]
}
proc ::celab::sim::kit_spice {} {
    return [file join [::celab::main::pdk] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
}
proc ::celab::sim::kit_area {cell} {
    set f [open [file join [::celab::main::pdk] libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]]
    set x [read $f]; close $f
    if {![regexp "MACRO $cell\\n.*?SIZE (\\S+) BY (\\S+) ;" $x -> w h]} { error "no kit LEF macro $cell" }
    return [dict create sites [expr {round($w / [T site_w])}] um2 [format %.2f [expr {$w * $h}]]]
}

#-----------------------------------------------------------------------
# lab_area: width of a built lab cell from its GDS boundary (189/4)
#   cell   cell name
# result: dict sites um2
#-----------------------------------------------------------------------
proc ::celab::sim::lab_area {cell} {
    set gds [file join [root] build gds $cell.gds]
    set py [format {import klayout.db as db
l=db.Layout(); l.read(%s); c=l.cell(%s)
b=c.dbbox_per_layer(l.layer(%d,%d)); print(b.width(), b.height())} \
        '$gds' '$cell' [T boundary_layer] [T boundary_dtype]]
    lassign [exec $::env(PYTHON_EXE) -c $py] w h
    set s [expr {$w / [tv $cell site_w]}]
    if {abs($s - round($s)) > 1e-6} { error "$cell width $w um is off the site grid" }
    return [dict create sites [expr {round($s)}] um2 [format %.2f [expr {$w * $h}]]]
}

#-----------------------------------------------------------------------
# read_kitmap: cells/<cell>/bench/<cell>.kit (format in the file header)
#   cell   lab cell
# result: dict kit <name> pins {lab kit ...} arcs {{from to} ...}
#-----------------------------------------------------------------------
proc ::celab::sim::read_kitmap {cell} {
    set p [file join [root] cells $cell bench $cell.kit]
    if {![file exists $p]} { error "no $p (kit cell and pin map for compare)" }
    set f [open $p]; set lines [split [read $f] \n]; close $f
    set m [dict create kit "" pins {} arcs {}]
    foreach line $lines {
        regsub {#.*$} $line "" line
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            kit { dict set m kit [lindex $w 1] }
            pin { dict lappend m pins [lindex $w 1] [lindex $w 2] }
            arc { dict lappend m arcs [lrange $w 1 2] }
            "" {}
            default { error "$p: unknown line '$line'" }
        }
    }
    if {[dict get $m kit] eq ""} { error "$p: no 'kit' line" }
    return $m
}

#-----------------------------------------------------------------------
# spec_map: rename the pins of an arc spec (lab -> kit)
#   spec  pins (dict lab kit)
# result: the spec with kit pin names
#-----------------------------------------------------------------------
proc ::celab::sim::spec_map {spec pins} {
    set mp [lmap p [concat [dict get $spec inputs] [dict get $spec outputs]] {
        if {![dict exists $pins $p]} { error "no kit pin for lab pin $p" }
        dict get $pins $p
    }]
    set n [llength [dict get $spec inputs]]
    set s $spec
    dict set s inputs [lrange $mp 0 $n-1]
    dict set s outputs [lrange $mp $n end]
    dict set s arcs [lmap a [dict get $spec arcs] {
        list [dict get $pins [lindex $a 0]] [dict get $pins [lindex $a 1]] [lindex $a 2]
    }]
    return $s
}

#-----------------------------------------------------------------------
# compare: lab cell beside its kit cell at typ and slow
#   cell   lab cell (needs cells/<cell>/<cell>.v and bench/<cell>.kit)
# result: dict lab {typ {...} slow {...} area {...}} kit {...} kitcell <name>
#-----------------------------------------------------------------------
proc ::celab::sim::compare {cell} {
    set r [root]
    set km [read_kitmap $cell]
    set kit [dict get $km kit]
    set vfile [file join $r cells $cell $cell.v]
    set model [vmodel $vfile $cell]
    if {[dict get $model seq]} { error "$cell: compare of sequential cells needs arcs with steps (not done)" }
    set spec [comb_arcs $vfile $cell [file join $r build meas $cell icarus] [dict get $km arcs]]
    set kspec [spec_map $spec [dict get $km pins]]
    set pex [ensure_pex $cell]
    set res [dict create kitcell $kit]
    dict set res lab area [lab_area $cell]
    dict set res kit area [kit_area $kit]
    foreach cn {typ slow} {
        dict set res lab $cn [measure $pex $cell [subckt_ports $pex $cell] $spec $cn \
                                  [file join $r build meas $cell $cn]]
        dict set res kit $cn [measure [kit_spice] $kit [subckt_ports [kit_spice] $kit] $kspec $cn \
                                  [file join $r build meas $cell kit_$cn]]
    }
    return $res
}

#-----------------------------------------------------------------------
# cmd::compare: bin/celab compare <cell>... -> reports/<cell>_compare.md
# result: empty (an error stops it)
#-----------------------------------------------------------------------
proc ::celab::cmd::compare {args} {
    if {![llength $args]} { error "usage: celab compare <cell>..." }
    set r [::celab::sim::root]
    foreach cell $args {
        set c [::celab::sim::compare $cell]
        set kit [dict get $c kitcell]
        set ramp [format %.3f [expr {[::celab::sim::T meas_slew] / ([::celab::sim::T meas_slew_hi] - [::celab::sim::T meas_slew_lo])}]]
        set md "# $cell beside $kit\n\n"
        append md "Measured by `tclsh bin/celab compare $cell` (tcl/celab/sim.tcl): ngspice on the lab cell's\n"
        append md "Magic extraction with coupling C (`build/ext/$cell/${cell}_pex.spice`) and on the kit's\n"
        append md "`sg13g2_stdcell.spice` (schematic netlist, no wiring parasitics), same bench for both:\n"
        append md "input slew [::celab::sim::T meas_slew] ns 20-80% (linear ramp $ramp ns 0-100%), load\n"
        append md "[::celab::sim::T meas_load] pF (kit Liberty index 3), delay 50%-50% (worst arc),\n"
        append md "leakage = VDD x average VDD current over every static input state.\n\n"
        append md "| | sites | um2 | corner | rise ns | fall ns | leakage pW |\n|---|---|---|---|---|---|---|\n"
        foreach who {lab kit} name [list $cell $kit] {
            set a [dict get $c $who area]
            foreach cn {typ slow} {
                set cr [::celab::sim::corner $cn]
                set m [dict get $c $who $cn]
                append md [format "| %s | %s | %s | %s %.2f V %d C | %s | %s | %.1f |\n" $name \
                    [dict get $a sites] [dict get $a um2] [dict get $cr lib] [dict get $cr vdd] [dict get $cr temp] \
                    [fmt3 [dict get $m rise]] [fmt3 [dict get $m fall]] [dict get $m leak_pw]]
            }
        }
        append md "\nArcs (input -> output, output edge, ns):\n\n| corner | lab | kit |\n|---|---|---|\n"
        foreach cn {typ slow} {
            set la [join [lmap a [dict get $c lab $cn arcs] {format "%s->%s %s %.3f" {*}$a}] ", "]
            set ka [join [lmap a [dict get $c kit $cn arcs] {format "%s->%s %s %.3f" {*}$a}] ", "]
            append md "| $cn | $la | $ka |\n"
        }
        file mkdir [file join $r reports]
        set f [open [file join $r reports ${cell}_compare.md] w]; puts -nonewline $f $md; close $f
        puts -nonewline $md
    }
    return
}
proc ::celab::cmd::fmt3 {v} { if {$v eq ""} { return - } ; return [format %.3f $v] }

#-----------------------------------------------------------------------
# ring: ring oscillator of N NAND stages, every stage's second input on EN
#   netlist subckt   SPICE file and NAND subcircuit (used in place)
#   ports            its ports in order
#   data en out      pin names: ring input, enable, output
#   corner           typ | slow
#   dir              run folder
# result: dict freq_mhz <MHz or 0> osc 0|1 (swing > 0.8 VDD while EN=1)
#         stops 0|1 (every stage output > VDD*(0.5+sim_margin) after EN=0)
#         swing <V> seconds <s>
#-----------------------------------------------------------------------
proc ::celab::sim::ring {netlist subckt ports data en out corner dir} {
    set n [T ring_stages]
    if {$n % 2 == 0} { error "ring_stages must be odd" }
    set c [corner $corner]; set vdd [dict get $c vdd]
    set ton 1.0; set tr [T ring_time]; set toff [expr {$ton + $tr}]; set tend [expr {$toff + $tr / 2.0}]
    set d [deck_head "celab ring $subckt x$n $corner" $c [list $netlist]]
    append d "Ven en 0 PWL(0 0 ${ton}n 0 [expr {$ton + [T sim_slew]}]n $vdd ${toff}n $vdd [expr {$toff + [T sim_slew]}]n 0)\n"
    for {set k 0} {$k < $n} {incr k} {
        set in n[expr {($k + $n - 1) % $n}]
        set nodes [lmap p $ports {
            set u [string toupper $p]
            if {[string equal -nocase $p $data]} { set in } elseif {[string equal -nocase $p $en]} { set x en } \
            elseif {[string equal -nocase $p $out]} { set x n$k } elseif {$u in $::celab::sim::supplies_hi} { set x vdd } \
            elseif {$u in $::celab::sim::supplies_lo || $u in {VSUBS SUB}} { set x 0 } else { error "ring: port $p?" }
        }]
        append d "X$k [join $nodes { }] $subckt\n"
    }
    set h [expr {$vdd / 2.0}]
    set tw [expr {$ton + $tr / 2.0}]
    append d ".meas tran per trig v(n0) val=$h td=${tw}n rise=1 targ v(n0) val=$h td=${tw}n rise=6\n"
    append d ".meas tran vmax max v(n0) from=${tw}n to=${toff}n\n.meas tran vmin min v(n0) from=${tw}n to=${toff}n\n"
    set ts [expr {$toff + $tr / 4.0}]
    for {set k 0} {$k < $n} {incr k} { append d ".meas tran off$k min v(n$k) from=${ts}n to=${tend}n\n" }
    append d ".tran 10p ${tend}n\n.end\n"
    set t0 [clock milliseconds]
    set res [spice_run $dir ring_$subckt $d]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set swing [expr {[dict get $res vmax] - [dict get $res vmin]}]
    # oscillating: the swing spans both sample thresholds (0.2..0.8 VDD) and 6 rises were seen
    set osc [expr {[dict exists $res per] && [dict get $res vmax] > $vdd * (0.5 + [T sim_margin]) &&
                   [dict get $res vmin] < $vdd * (0.5 - [T sim_margin])}]
    set f [expr {[dict exists $res per] ? 5.0 / [dict get $res per] / 1e6 : 0}]
    set stops 1
    for {set k 0} {$k < $n} {incr k} {
        if {![dict exists $res off$k] || [dict get $res off$k] < $vdd * (0.5 + [T sim_margin])} { set stops 0 }
    }
    return [dict create freq_mhz $f osc $osc stops $stops swing $swing seconds $secs]
}

#-----------------------------------------------------------------------
# cmd::ring: bin/celab ring -> reports/ring.md (celab_rostage_1 vs kit nand2_1)
#   args   ?lab cell? (default celab_rostage_1); pins from bench/<cell>.kit
# result: empty when both rings oscillate and stop, an error otherwise
#-----------------------------------------------------------------------
proc ::celab::cmd::ring {args} {
    set r [::celab::sim::root]
    set cell [expr {[llength $args] ? [lindex $args 0] : "celab_rostage_1"}]
    set km [::celab::sim::read_kitmap $cell]
    set kit [dict get $km kit]
    set pins [dict get $km pins]
    set model [::celab::sim::vmodel [file join $r cells $cell $cell.v] $cell]
    set ins [dict get $model inputs]; set out [lindex [dict get $model outputs] 0]
    set en [lsearch -inline -nocase -regexp $ins {^(EN|ENA|ENABLE)$}]
    if {$en eq "" || [llength $ins] != 2} { error "$cell: ring needs two inputs, one named EN ([join $ins ,])" }
    set data [lsearch -inline -exact -not $ins $en]
    set pex [::celab::sim::ensure_pex $cell]
    set ok 1
    set n [::celab::sim::T ring_stages]
    set md "# Ring oscillator: $n x $cell beside $n x $kit\n\n"
    append md "Measured by `tclsh bin/celab ring` (tcl/celab/sim.tcl). $n NAND stages in a loop, each stage's\n"
    append md "`$data` (kit `[dict get $pins $data]`) on the previous stage's output and `$en` (kit `[dict get $pins $en]`) on one EN net\n"
    append md "(odd number of inversions). Lab ring from the Magic extraction with coupling C; kit ring from\n"
    append md "`sg13g2_stdcell.spice` (no wiring parasitics). EN rises at 1 ns, falls after [::celab::sim::T ring_time] ns;\n"
    append md "frequency over 5 periods in the second half of the enabled time; 'stops' = every stage output\n"
    append md "above [expr {0.5 + [::celab::sim::T sim_margin]}] VDD after EN falls.\n\n"
    append md "| ring | corner | frequency MHz | swing V | oscillates | stops | ngspice s |\n|---|---|---|---|---|---|---|\n"
    foreach who [list $cell $kit] {
        foreach cn {typ slow} {
            set cr [::celab::sim::corner $cn]
            if {$who eq $cell} {
                set x [::celab::sim::ring $pex $cell [::celab::sim::subckt_ports $pex $cell] $data $en $out $cn \
                           [file join $r build ring $cell $cn]]
            } else {
                set ks [::celab::sim::kit_spice]
                set x [::celab::sim::ring $ks $kit [::celab::sim::subckt_ports $ks $kit] [dict get $pins $data] \
                           [dict get $pins $en] [dict get $pins $out] $cn [file join $r build ring $kit $cn]]
            }
            if {![dict get $x osc] || ![dict get $x stops]} { set ok 0 }
            append md [format "| %s | %s %.2f V %d C | %.0f | %.2f | %s | %s | %.1f |\n" $who [dict get $cr lib] \
                [dict get $cr vdd] [dict get $cr temp] [dict get $x freq_mhz] [dict get $x swing] \
                [expr {[dict get $x osc] ? "yes" : "NO"}] [expr {[dict get $x stops] ? "yes" : "NO"}] [dict get $x seconds]]
        }
    }
    file mkdir [file join $r reports]
    set f [open [file join $r reports ring.md] w]; puts -nonewline $f $md; close $f
    puts -nonewline $md
    if {!$ok} { error "ring: a ring did not oscillate or did not stop (see reports/ring.md)" }
    return
}

#-----------------------------------------------------------------------
# mutate: a faulty copy of a netlist, for negative controls of check
#   netlist  SPICE file (one .subckt <subckt>)
#   subckt   subcircuit name
#   kind     stuck0 | stuck1 <pin>: the pin's internal net is cut from the
#              port and the port tied to the VSS / VDD port by a 0 V source
#            swap <p> <q>: every device and capacitor terminal on net p moves to
#              net q and back (the two pins wired the wrong way round inside)
#   out      file to write
# result: out
#-----------------------------------------------------------------------
proc ::celab::sim::mutate {netlist subckt kind out} {
    variable supplies_hi; variable supplies_lo
    set f [open $netlist]; set text [read $f]; close $f
    set text [regsub -all {\n\+} $text " "]
    set ports [subckt_ports $netlist $subckt]
    set res {}; set in 0
    lassign $kind op p q
    set pi [lsearch -nocase -exact $ports $p]
    if {$pi < 0} { error "mutate: $p is not a port of $subckt" }
    set p [lindex $ports $pi]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && [string equal -nocase $name $subckt]} {
            set in 1
            if {$op eq "swap"} {
                set qi [lsearch -nocase -exact $ports $q]
                if {$qi < 0} { error "mutate: $q is not a port of $subckt" }
                set q [lindex $ports $qi]
            }
            lappend res $line
            if {$op in {stuck0 stuck1}} {
                set want [expr {$op eq "stuck0" ? $supplies_lo : $supplies_hi}]
                set rail [lsearch -inline -regexp $ports "(?i)^([join $want |])\$"]
                if {$rail eq ""} { error "mutate: no supply port for $op" }
                lappend res "Vstuck_$p $p $rail 0"
            }
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} { set in 0 }
        if {$in && [regexp {^\s*[XxCcRrMm]} $line]} {
            set line [join [lmap w [regexp -all -inline {\S+} $line] {
                if {[string equal -nocase $w $p]} {
                    expr {$op eq "swap" ? $q : "${p}_cut"}
                } elseif {$op eq "swap" && [string equal -nocase $w $q]} {
                    set p
                } else { set w }
            }] " "]
        }
        lappend res $line
    }
    if {$op ni {stuck0 stuck1 swap}} { error "mutate: unknown kind $op" }
    file mkdir [file dirname $out]
    set f [open $out w]; puts $f [join $res \n]; close $f
    return $out
}
