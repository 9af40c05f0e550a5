#!/usr/bin/env python3
"""checks/abut.py -- abutment test of lab cells with the kit's cells.

Usage (KLayout Python, $PYTHON_EXE):  abut.py [cell ...]   (default: every cell in cells/)

For each lab cell (build/gds/<cell>.gds) writes build/abut/<cell>/abut_<cell>.gds:
four rows stacked as a placer stacks them, sharing rails:
    row 0  N   (R0)                       y 0 .. row_h
    row 1  FS  (mirror about x, MX)       shares row 0's VDD rail
    row 2  FN  (mirror about y, M90)      shares row 1's VSS rail
    row 3  S   (R180)                     shares row 2's VDD rail
Each row is  inv_1 | L | nand2_1 | L L | inv_1 | L M L | nand2_1  (L = the lab
cell in the row's orientation, M = the lab cell mirrored left-right in that
row, as a placer flips a cell: the SYMMETRY Y of the site allows it), shifted
by one place per row so that the lab cell has kit cells and itself above,
below and on both sides, and meets itself right edge to right edge (L M) and
left edge to left edge (M L). The kit cells sg13g2_inv_1 and sg13g2_nand2_1
are read from the kit's GDS in place at run time (the array is build output).
A cell of the 3.3 V template (T(hv_cells)) does not abut the kit's 1.2 V rows:
its array is L L M L a row (itself only), rows of hv_row_h, same orientations.
Then runs the kit DRC (run_drc.py --no_density) on each array, 4 in parallel.
abut.py --where GDS CELL X Y ... says, for points of a cell's array (DRC
markers), which placements of the cell they fall on and where in the cell.
Prints "ABUT <cell> <errors> <rule:count,...>" per cell and writes it to
build/abut/<cell>/result.txt and (all cells) build/abut/abut.txt; exit 0 when every array has 0 errors.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import celab_tech  # noqa: E402
import kitdrc  # noqa: E402
import klayout.db as db  # noqa: E402

KIT = ["sg13g2_inv_1", "sg13g2_nand2_1"]
ORIENT = ["N", "FS", "FN", "S"]
# the row's orientation mirrored left-right (a flipped cell in that row)
FLIP = {"N": "FN", "FS": "S", "FN": "N", "S": "FS"}
MIRROR = "~"    # a name in a row sequence that starts with it: that cell flipped


def place(top, cell, orient, x, y0, w, h):
    """instance cell at site position x (dbu) in the row whose bottom is y0"""
    t = {"N": db.Trans(db.Trans.R0, x, y0),
         "FS": db.Trans(db.Trans.M0, x, y0 + h),
         "FN": db.Trans(db.Trans.M90, x + w, y0),
         "S": db.Trans(db.Trans.R180, x + w, y0 + h)}[orient]
    top.insert(db.CellInstArray(cell.cell_index(), t))


def kit_for(cell):
    """kit cells the array of a lab cell uses: none on the 3.3 V template"""
    return [] if celab_tech.template(cell) == "hv" else list(KIT)


def fill(ly, top, lab, kit, cell=None):
    """place the four rows of the array into cell top of layout ly
    lab: the lab cell; kit: {kit cell name: cell} (both in ly);
    cell: the lab cell's own name (lab may carry a prefixed copy's name)"""
    T = celab_tech.for_cell(cell or lab.name)
    cells = dict(kit)
    cells[lab.name] = lab
    widths = {n: kitdrc.width_dbu(ly, c) for n, c in cells.items()}
    m = MIRROR + lab.name
    if T["template"] == "hv":
        seq = [lab.name, lab.name, m, lab.name]
    else:
        seq = [KIT[0], lab.name, KIT[1], lab.name, lab.name, KIT[0], lab.name, m, lab.name, KIT[1]]
    h = int(round(T["row_h"] / ly.dbu))
    for r, o in enumerate(ORIENT):
        row = seq[r:] + seq[:r]
        x = 0
        for n in row:
            flip = n.startswith(MIRROR)
            n = n[len(MIRROR):] if flip else n
            place(top, cells[n], FLIP[o] if flip else o, x, r * h, widths[n], h)
            x += widths[n]


def build(cell, outdir):
    """write the abutment array of one lab cell; result: (gds path, top name)"""
    kit = kitdrc.read(kitdrc.kit_gds())
    lab = kitdrc.read(os.path.join(kitdrc.ROOT, "build", "gds", cell + ".gds"))
    ly = db.Layout()
    ly.dbu = kit.dbu
    kc = {n: kitdrc.copy_cell(ly, kit, n) for n in kit_for(cell)}
    lc = kitdrc.copy_cell(ly, lab, cell)
    top_name = "abut_" + cell
    top = ly.create_cell(top_name)
    fill(ly, top, lc, kc, cell)
    os.makedirs(outdir, exist_ok=True)
    path = os.path.join(outdir, top_name + ".gds")
    ly.write(path)
    return path, top_name


ORIENT_TEXT = {"N": "as drawn", "FS": "flipped upside down (FS)",
               "FN": "mirrored left-right (FN)", "S": "rotated 180 degrees (S)"}


def where(gds, cell, points, reach=0.5):
    """where points of a cell's abutment array fall on the placements of the
    cell: the array is built as fill() builds it (the kit cells from the kit,
    the cell from gds); points: [(x, y)] in um, array coordinates.
    Result: one text a point: each placement of the cell within reach um of
    the point (nearest first, at most two), its orientation and the point in
    the cell's own coordinates; "" when none is that near."""
    kit = kitdrc.read(kitdrc.kit_gds())
    lab = kitdrc.read(gds)
    ly = db.Layout()
    ly.dbu = kit.dbu
    kc = {n: kitdrc.copy_cell(ly, kit, n) for n in kit_for(cell)}
    lc = kitdrc.copy_cell(ly, lab, cell)
    top = ly.create_cell("abut_" + cell)
    fill(ly, top, lc, kc, cell)
    names = {db.Trans.R0.rot: "N", db.Trans.M0.rot: "FS",
             db.Trans.M90.rot: "FN", db.Trans.R180.rot: "S"}
    r = int(round(reach / ly.dbu))
    out = []
    for x, y in points:
        pt = db.Point(int(round(x / ly.dbu)), int(round(y / ly.dbu)))
        near = []
        for inst in top.each_inst():
            if inst.cell_index != lc.cell_index():
                continue
            b = inst.bbox()
            if not b.enlarged(r, r).contains(pt):
                continue
            d = 0 if b.contains(pt) else min(abs(pt.x - b.left), abs(pt.x - b.right),
                                             abs(pt.y - b.bottom), abs(pt.y - b.top))
            loc = inst.trans.inverted() * pt
            near.append((d, "%s %s at its own %.3f,%.3f" % (
                cell, ORIENT_TEXT[names[inst.trans.rot]], loc.x * ly.dbu, loc.y * ly.dbu)))
        near.sort()
        out.append("; ".join(t for _, t in near[:2]))
    return out


def main(argv):
    if len(argv) >= 3 and argv[1] == "--where":
        # abut.py --where GDS CELL X Y [X Y ...]: one line a point (see where())
        nums = [float(v) for v in argv[4:]]
        for line in where(argv[2], argv[3], list(zip(nums[0::2], nums[1::2]))):
            print(line)
        return 0
    cells = argv[1:] or [c for c in kitdrc.lab_cells()
                         if os.path.exists(os.path.join(kitdrc.ROOT, "build", "gds", c + ".gds"))]
    base = os.path.join(kitdrc.ROOT, "build", "abut")
    jobs = []
    for c in cells:
        gds, top = build(c, os.path.join(base, c))
        jobs.append((gds, top, os.path.join(base, c, "drc")))
    res = kitdrc.run_many(jobs)
    lines = []
    bad = 0
    for c, (n, rules, _) in zip(cells, res):
        lines.append("ABUT %s %d %s" % (c, n, kitdrc.summary(rules)))
        bad += n > 0
    for c, line in zip(cells, lines):
        with open(os.path.join(base, c, "result.txt"), "w") as f:
            f.write(line + "\n")
    # build/abut/abut.txt: every cell's last result (runs for single cells add up)
    allr = []
    for c in kitdrc.lab_cells():
        p = os.path.join(base, c, "result.txt")
        if os.path.exists(p):
            allr.append(open(p).read().strip())
    with open(os.path.join(base, "abut.txt"), "w") as f:
        f.write("\n".join(allr) + "\n")
    print("\n".join(lines))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
