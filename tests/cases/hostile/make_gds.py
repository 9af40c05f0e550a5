#!/usr/bin/env python3
"""tests/cases/hostile/make_gds.py -- GDS submissions made at test time.

Usage: $PYTHON_EXE make_gds.py <reference gds> <cell> <kit stdcell gds> <outdir>

From the staff reference's own GDS (built by the grader in build/) and the
kit's GDS (read in place; nothing of the kit is committed) it writes, in
<outdir>:
  refcopy.gds       the reference as a GDS submission (must pass)
  kitcell.gds       the reference with a kit cell (sg13g2_inv_1) instanced
  renamedkit.gds    the same kit cell renamed my_inv
  kitcopy.gds       the kit's sg13g2_inv_1, flattened, named celab_decap_1
                    (its width), one 0.3 x 0.3 um Metal1 box added: a copy
                    by geometry (checks/kitcopy.py), graded as celab_decap_1
  wrongtop.gds      the reference with its top cell renamed
  twotops.gds       the reference plus a second top cell
  emptytop.gds      a top cell of the right name with no shapes
  pinmisnamed.gds   the VDD label renamed VCC
  pinmissing.gds    the VSS label removed
  gdsnamed.tcl      the reference GDS under a .tcl name
The expected grades are in gds.cases beside this script.
"""
import os
import shutil
import sys

import klayout.db as db


def load(path):
    ly = db.Layout()
    ly.read(path)
    return ly


def add_kit(ly, top, kitgds, name, rename):
    kit = load(kitgds)
    src = kit.cell(name)
    dst = ly.create_cell(rename or name)
    dst.copy_tree(src)
    w = top.bbox().right
    top.insert(db.CellInstArray(dst.cell_index(), db.Trans(db.Point(w + 2000, 0))))


def labels(ly, top, old, new):
    for li in ly.layer_indexes():
        for s in list(top.shapes(li).each()):
            if s.is_text() and s.text.string == old:
                if new is None:
                    s.delete()
                else:
                    t = s.text
                    t.string = new
                    s.text = t


def main(ref, cell, kitgds, out):
    os.makedirs(out, exist_ok=True)
    shutil.copy(ref, os.path.join(out, "refcopy.gds"))
    shutil.copy(ref, os.path.join(out, "gdsnamed.tcl"))
    for name, rename in (("kitcell", None), ("renamedkit", "my_inv")):
        ly = load(ref)
        add_kit(ly, ly.cell(cell), kitgds, "sg13g2_inv_1", rename)
        ly.write(os.path.join(out, name + ".gds"))
    kit = load(kitgds)
    k = kit.cell("sg13g2_inv_1")
    k.flatten(True)
    k.name = "celab_decap_1"
    k.shapes(kit.layer(8, 0)).insert(db.Box(1100, 2300, 1400, 2600))
    opt = db.SaveLayoutOptions()
    opt.clear_cells()
    opt.add_cell(k.cell_index())
    kit.write(os.path.join(out, "kitcopy.gds"), opt)
    ly = load(ref)
    ly.rename_cell(ly.cell(cell).cell_index(), cell + "_mine")
    ly.write(os.path.join(out, "wrongtop.gds"))
    ly = load(ref)
    extra = ly.create_cell("scratch_notes")
    extra.shapes(ly.layer(8, 0)).insert(db.Box(0, 10000, 1000, 11000))
    ly.write(os.path.join(out, "twotops.gds"))
    ly = db.Layout()
    ly.create_cell(cell)
    ly.layer(8, 0)
    ly.write(os.path.join(out, "emptytop.gds"))
    ly = load(ref)
    labels(ly, ly.cell(cell), "VDD", "VCC")
    ly.write(os.path.join(out, "pinmisnamed.gds"))
    ly = load(ref)
    labels(ly, ly.cell(cell), "VSS", None)
    ly.write(os.path.join(out, "pinmissing.gds"))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.stderr.write(__doc__)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
