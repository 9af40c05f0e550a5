#!/usr/bin/env python3
"""gds_shapes.py -- the LEF-relevant shapes of one lab cell, read from its GDS.

Usage: $PYTHON_EXE checks/gds_shapes.py <gds> <topcell>

Prints, in microns:
  SIZE <w> <h>                          from the prBoundary (tech T(boundary_*))
  PIN <name> Metal1 <x1> <y1> <x2> <y2> the Metal1 region a pin label sits on, as rectangles
  OBS Metal1|Metal2 <x1> <y1> <x2> <y2> every other routing shape, as rectangles
A pin is the merged Metal1 polygon that touches the label's Metal1 pin shape (8/2),
so straps tied to a rail belong to VDD/VSS as in the kit's LEF.
"""
import sys
import klayout.db as db
import celab_tech


def rects(region, dbu):
    """Decompose a merged manhattan region into rectangles (um)."""
    out = []
    for poly in region.each_merged():
        for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            b = t.bbox()
            out.append((b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    return out


def main(gds, top):
    T = celab_tech.load()
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    if cell is None:
        sys.exit(f"no cell {top} in {gds}")
    dbu = ly.dbu
    m1 = int(T["L_metal1"])
    lay = lambda l, d: ly.find_layer(l, d)
    def region(l, d):
        li = lay(l, d)
        return db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
    bnd = region(int(T["boundary_layer"]), int(T["boundary_dtype"])).bbox()
    print(f"SIZE {bnd.width() * dbu:.3f} {bnd.height() * dbu:.3f}")
    metal = region(m1, 0).merged()
    pinshape = region(m1, int(T["pin_dtype"]))
    used = db.Region()
    li_txt = lay(m1, int(T["label_dtype"]))
    labels = []
    if li_txt is not None:
        it = cell.begin_shapes_rec(li_txt)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                labels.append((t.string, t.x, t.y))
            it.next()
    for name, x, y in labels:
        pt = db.Box(x - 1, y - 1, x + 1, y + 1)
        hit = metal.interacting(db.Region(pt))
        if hit.is_empty():
            continue
        used += hit
        for r in rects(hit, dbu):
            print("PIN %s Metal1 %.3f %.3f %.3f %.3f" % ((name,) + r))
    for r in rects(metal - used, dbu):
        print("OBS Metal1 %.3f %.3f %.3f %.3f" % r)
    m2 = region(10, 0)   # Metal2 (kit layer map 10/0): obstruction only
    for r in rects(m2.merged(), dbu):
        print("OBS Metal2 %.3f %.3f %.3f %.3f" % r)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
