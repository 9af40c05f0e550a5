# tests/libviews.test -- issue 13 item 5: the whole-library views
# views/celab13.cdl and views/celab13.v are every cell's own .cdl / .v
# assembled by `bin/celab libviews`; regenerated into build/ they must equal
# the committed files (as the LEF in views.test). Icarus compiles celab13.v
# with the kit's Verilog and netgen reads celab13.cdl, each with every cell.
# Damage: a cell file changed, a cell added, a syntax error, a lost .ENDS.
# Needs iverilog, netgen and the kit; no cell needs to be built.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set B [file join $::ROOT build libviews_check]
file delete -force $B
file mkdir $B

proc slurp {p} { set f [open $p]; set x [read $f]; close $f; return $x }
proc spit {p x} { set f [open $p w]; puts -nonewline $f $x; close $f }
# same: "" when two files are byte-identical, else the first diff lines
proc same {a b} {
    if {![file exists $a]} { return "missing $a" }
    if {[catch {exec diff $a $b} out]} { return [join [lrange [split $out \n] 0 3] \n] }
    return ""
}
# fake_root: a copy of cells/ under a new root; result: the root
proc fake_root {name} {
    set r [file join $::B damage $name]
    file mkdir $r
    file copy -force [file join $::ROOT cells] $r
    return $r
}

set V [file join $::ROOT views]
::celab::libviews::write [file join $B regen]

foreach ext {cdl v} {
    test libviews-regen-$ext "bin/celab libviews into build/ equals views/celab13.$ext" -body {
        same [file join $V celab13.$ext] [file join $B regen celab13.$ext]
    } -result ""
}

test libviews-cells {both views hold every lab cell} -body {
    set c [lsort [cells]]
    set v [slurp [file join $V celab13.v]]
    set d [slurp [file join $V celab13.cdl]]
    list [expr {[lsort [lmap {- m} [regexp -all -inline -line {^\s*module\s+(\w+)} $v] {set m}]] eq $c}] \
         [expr {[lsort [lmap {- m} [regexp -all -inline -line {^\.SUBCKT\s+(\S+)} $d] {set m}]] eq $c}]
} -result {1 1}

test libviews-iverilog {views/celab13.v compiles in Icarus with the kit's Verilog, every cell a module} -body {
    set r [::celab::libviews::iverilog [file join $V celab13.v] [file join $B iv]]
    list [dict get $r ok] [dict get $r log] [expr {[dict get $r modules] eq [lsort [cells]]}]
} -result {1 {} 1}

test libviews-netgen {views/celab13.cdl is read by netgen without a complaint, every cell a subcircuit} -body {
    set r [::celab::libviews::netgen_read [file join $V celab13.cdl] [file join $B ng]]
    list [dict get $r ok] [dict get $r complaints] [expr {[dict get $r cells] eq [lsort [cells]]}]
} -result {1 {} 1}

#--- damage ------------------------------------------------------------------
test libviews-damage-cdl {a W changed in one cell's CDL makes the regenerated view differ} -body {
    set r [fake_root cdl]
    set p [file join $r cells celab_rostage_1 celab_rostage_1.cdl]
    set t [slurp $p]
    if {![regsub {(MN0 Y A net1 VSS sg13_lv_nmos m=1 w=)740\.00n} $t {\11.00u} t]} { error "damage not applied" }
    spit $p $t
    ::celab::libviews::write [file join $r out] $r
    expr {[same [file join $V celab13.cdl] [file join $r out celab13.cdl]] ne ""}
} -result 1

test libviews-damage-v {a changed cell model makes the regenerated view differ} -body {
    set r [fake_root v]
    set p [file join $r cells celab_shield_1 celab_shield_1.v]
    set t [slurp $p]
    if {![regsub {xor \(int_fwire_0, A, B\)} $t {xnor (int_fwire_0, A, B)} t]} { error "damage not applied" }
    spit $p $t
    ::celab::libviews::write [file join $r out] $r
    expr {[same [file join $V celab13.v] [file join $r out celab13.v]] ne ""}
} -result 1

test libviews-damage-newcell {a cell added to cells/ (not yet in the views) makes them differ} -body {
    set r [fake_root new]
    file copy [file join $r cells celab_tap_1] [file join $r cells celab_tap_2]
    foreach e {cdl v} {
        set p [file join $r cells celab_tap_2 celab_tap_1.$e]
        spit [file join $r cells celab_tap_2 celab_tap_2.$e] [string map {celab_tap_1 celab_tap_2} [slurp $p]]
    }
    ::celab::libviews::write [file join $r out] $r
    list [expr {[same [file join $V celab13.cdl] [file join $r out celab13.cdl]] ne ""}] \
         [expr {[same [file join $V celab13.v] [file join $r out celab13.v]] ne ""}]
} -result {1 1}

test libviews-damage-nomodel {a cell without a .v stops the writer, naming it} -body {
    set r [fake_root nov]
    file delete [file join $r cells celab_tap_1 celab_tap_1.v]
    ::celab::libviews::write [file join $r out] $r
} -returnCodes error -result "no .v for: celab_tap_1"

test libviews-damage-iverilog {a syntax error in the model view fails the Icarus check} -body {
    set p [file join $B damage bad.v]
    spit $p [string map {"endmodule" "endmodul"} [slurp [file join $V celab13.v]]]
    dict get [::celab::libviews::iverilog $p [file join $B damage iv]] ok
} -result 0

test libviews-damage-netgen {a lost .ENDS and a device line without its nodes fail the netgen check} -body {
    set t [slurp [file join $V celab13.cdl]]
    set i [string first ".ENDS" $t]
    set p1 [file join $B damage noends.cdl]
    spit $p1 [string replace $t $i [expr {$i + 4}] "*"]
    set r1 [::celab::libviews::netgen_read $p1 [file join $B damage ng1]]
    set p2 [file join $B damage badline.cdl]
    spit $p2 [string map {"MN0 Y A net1 VSS" "MN0 Y"} $t]
    set r2 [::celab::libviews::netgen_read $p2 [file join $B damage ng2]]
    list [dict get $r1 ok] [dict get $r1 complaints] [dict get $r2 ok] [dict get $r2 complaints]
} -match glob -result {0 {*Missing .ENDS*} 0 {*Not enough ports*}}

cleanupTests
