# tests/xor.test -- checks/xor_kit.py: lab cells are not kit cells, and the check
# catches a kit cell renamed as a lab cell (made at run time in build/xor_damage/,
# nothing of the kit is kept in the repository).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::XOR [file join $::ROOT checks xor_kit.py]
set ::XDIR [file join $::ROOT build xor_damage]

# kit_copy: write the kit cell $kit, renamed $lab and optionally mirrored
#   (mx: x -> w - x, my: y -> h - y), to build/xor_damage/<lab>.gds
proc kit_copy {kit lab orient} {
    file mkdir $::XDIR
    set py {
import sys, os, klayout.db as db
kit, lab, orient, out = sys.argv[1:5]
src = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
l = db.Layout(); l.read(src)
c = l.cell(kit)
b = c.bbox_per_layer(l.layer(189, 4))
t = {"r0": db.Trans(0, False, 0, 0), "mx": db.Trans(2, True, b.width(), 0),
     "my": db.Trans(0, True, 0, b.height())}[orient]
c.flatten(True)
c.transform(t)
c.name = lab
opt = db.SaveLayoutOptions(); opt.clear_cells(); opt.add_cell(c.cell_index())
l.write(out, opt)
}
    exec $::env(PYTHON_EXE) -c $py $kit $lab $orient [file join $::XDIR $lab.gds]
}

test xor-1.0 {every built lab cell differs from every kit cell of its width} -body {
    set st [catch {exec $::env(PYTHON_EXE) $::XOR 2>@1} out]
    puts $out
    list $st [regexp {EQUALS} $out] [regexp {no layout} $out]
} -result {0 0 0}

test xor-1.1 {a kit cell renamed as a lab cell is caught (as drawn and mirrored)} -setup {
    file delete -force $::XDIR
    kit_copy sg13g2_nand2_1 celab_rostage_1 r0
    kit_copy sg13g2_nand2_2 celab_rostage_2 mx
    kit_copy sg13g2_inv_1 celab_decap_1 my
} -body {
    set st [catch {exec $::env(PYTHON_EXE) $::XOR --gds-dir $::XDIR celab_rostage_1 celab_rostage_2 celab_decap_1 2>@1} out]
    puts $out
    list $st [regexp -line {^XOR celab_rostage_1 .*closest=sg13g2_nand2_1/r0 xor_um2=0\.0000 .*EQUALS sg13g2_nand2_1$} $out] \
        [regexp -line {^XOR celab_rostage_2 .*closest=sg13g2_nand2_2/mx .*EQUALS sg13g2_nand2_2$} $out] \
        [regexp -line {^XOR celab_decap_1 .*closest=sg13g2_inv_1/my .*EQUALS sg13g2_inv_1$} $out]
} -result {1 1 1 1}

cleanupTests
