# tests/xor.test -- the kit-copy check (checks/kitcopy.py, used by xor_kit.py
# on the lab cells and by the grader on every submission): no lab cell is a
# kit cell, and a kit cell renamed as a lab cell is caught in any of its eight
# orientations and after a small edit (a box added, a shape moved by one grid
# step, a via added). The copies are made at run time in build/xor_damage/;
# nothing of the kit is kept in the repository.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::XOR [file join $::ROOT checks xor_kit.py]
set ::XDIR [file join $::ROOT build xor_damage]

# kit_copy: write the kit cell $kit, renamed $lab, in orientation $orient
#   (r0 r90 r180 r270 m0 m90 m180 m270: rotation, m = mirrored first) with
#   one edit (none | box | move | via), to build/xor_damage/<lab>.gds
proc kit_copy {kit lab orient edit} {
    file mkdir $::XDIR
    set py {
import sys, os, klayout.db as db
kit, lab, orient, edit, out = sys.argv[1:6]
src = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
l = db.Layout(); l.read(src)
c = l.cell(kit)
c.flatten(True)
t = db.Trans(int(orient[1:]) // 90, orient[0] == "m", 0, 0)
c.transform(t)
b = c.bbox_per_layer(l.layer(189, 4))
c.transform(db.Trans(-b.left, -b.bottom))
m1 = l.layer(8, 0)
if edit == "box":       # a 0.3 x 0.3 um Metal1 box in the middle of the cell
    w, h = b.width(), b.height()
    c.shapes(m1).insert(db.Box(w // 2 - 150, h // 2 - 150, w // 2 + 150, h // 2 + 150))
elif edit == "move":    # the first Metal1 shape moved by one grid step (5 nm)
    s = next(iter(c.shapes(m1).each()))
    s.transform(db.Trans(5, 0))
elif edit == "via":     # a Via1 with its Metal1 and Metal2 pads on the first Metal1 shape
    p = next(iter(c.shapes(m1).each())).bbox().center()
    c.shapes(l.layer(19, 0)).insert(db.Box(p.x - 95, p.y - 95, p.x + 95, p.y + 95))
    c.shapes(l.layer(10, 0)).insert(db.Box(p.x - 150, p.y - 150, p.x + 150, p.y + 150))
    c.shapes(m1).insert(db.Box(p.x - 145, p.y - 145, p.x + 145, p.y + 145))
c.name = lab
opt = db.SaveLayoutOptions(); opt.clear_cells(); opt.add_cell(c.cell_index())
l.write(out, opt)
}
    exec $::env(PYTHON_EXE) -c $py $kit $lab $orient $edit [file join $::XDIR $lab.gds]
}

test xor-1.0 {every built lab cell differs from every kit cell (each has a layer above T(kitcopy_frac))} -body {
    set st [catch {exec $::env(PYTHON_EXE) $::XOR 2>@1} out]
    puts $out
    list $st [regexp {EQUALS} $out] [regexp {no layout|no cell} $out] [llength [regexp -all -line -inline {^XOR celab_\S+ closest=.* differs$} $out]]
} -result [list 0 0 0 [llength [cells]]]

# the eight orientations and the three edits, one copy each
set K {
    celab_rostage_1  sg13g2_nand2_1 r0   none
    celab_rostage_2  sg13g2_nand2_2 m0   none
    celab_decap_1    sg13g2_inv_1   m180 none
    celab_shield_1   sg13g2_xnor2_1 r180 none
    celab_arbstage_1 sg13g2_mux2_1  r0   box
    celab_alarm_1    sg13g2_nor2_1  m0   move
    celab_arbiter_1  sg13g2_a21oi_1 r0   via
    celab_srpuf_1    sg13g2_or2_1   m180 box
    celab_decap_4    sg13g2_decap_4 m180 none
    celab_decap_8    sg13g2_decap_8 r0   move
    celab_rostage_4  sg13g2_nand2_2 m180 box
    celab_shield_2   sg13g2_xnor2_1 m0   via
    celab_antenna_1  sg13g2_antennanp r0 none
    celab_alarm_2    sg13g2_dlhq_1  r180 box
}
test xor-1.1 {a kit cell renamed as a lab cell is caught: mirrored, rotated, with a box added, a shape moved one grid step, a via added} -setup {
    file delete -force $::XDIR
    foreach {lab kit o e} $K { kit_copy $kit $lab $o $e }
} -body {
    set st [catch {exec $::env(PYTHON_EXE) $::XOR --gds-dir $::XDIR {*}[lmap {lab kit o e} $K {set lab}] 2>@1} out]
    puts $out
    set bad {}
    foreach {lab kit o e} $K {
        if {![regexp -line "^XOR $lab closest=$kit/\\S+ .*EQUALS $kit\$" $out]} { lappend bad "$lab ($kit $o $e)" }
    }
    list $st $bad
} -result {1 {}}

test xor-1.2 {the rotated copies (90 and 270 degrees) are caught by the check on their own} -setup {
    kit_copy sg13g2_nand2_1 celab_rot90 r90 none
    kit_copy sg13g2_inv_1 celab_rot270 m270 box
} -body {
    set a [catch {exec $::env(PYTHON_EXE) [file join $::ROOT checks kitcopy.py] [file join $::XDIR celab_rot90.gds] celab_rot90} o1]
    set b [catch {exec $::env(PYTHON_EXE) [file join $::ROOT checks kitcopy.py] [file join $::XDIR celab_rot270.gds] celab_rot270} o2]
    list $a [regexp {COPY closest=sg13g2_nand2_1/} $o1] $b [regexp {COPY closest=sg13g2_inv_1/} $o2]
} -result {1 1 1 1}

cleanupTests
