#!/usr/bin/env python3
"""gds_shapes.py -- the LEF-relevant shapes of one lab cell, read from its GDS.

Usage: $PYTHON_EXE checks/gds_shapes.py <gds> <topcell>

Prints, in microns:
  SIZE <w> <h>                          from the prBoundary (tech T(boundary_*))
  PIN <name> Metal1|Via1|Metal2 <x1> <y1> <x2> <y2> the routing shapes of a pin, as rectangles
  OBS Metal1|Via1|Metal2 <x1> <y1> <x2> <y2> every other routing shape, as rectangles
A pin is the merged Metal1 polygon that touches the label's Metal1 pin shape (8/2),
so straps tied to a rail belong to VDD/VSS as in the kit's LEF.  For a signal pin,
the Metal2 straps and further Metal1 polygons joined to it through Via1 belong to
the pin too (a router given them as OBS finds no via onto a pin under its own
strap: OpenROAD DRT-0073 "No access point", seen in the celab_cr8x8 block), and
so do those Via1 cuts; every Via1 is written (pin or OBS) so that the router
keeps its own Via1 clear of them (V1.a/V1.b/M2.c1 in the merged block DRC).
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
    m2 = region(10, 0).merged()   # Metal2 (kit layer map 10/0)
    v1 = region(19, 0)            # Via1 (kit layer map 19/0)
    used2 = db.Region()
    usedv = db.Region()
    for name, x, y in labels:
        pt = db.Box(x - 1, y - 1, x + 1, y + 1)
        hit = metal.interacting(db.Region(pt))
        if hit.is_empty():
            continue
        net2 = db.Region()
        if name not in ("VDD", "VSS"):
            # grow the net through Via1 to a fixed point
            while True:
                n1, n2 = hit.count(), net2.count()
                net2 = m2.interacting(v1.interacting(hit))
                hit = metal.interacting(v1.interacting(net2)) + hit
                hit = metal.interacting(hit)
                if hit.count() == n1 and net2.count() == n2:
                    break
        vias = v1.interacting(net2) if not net2.is_empty() else db.Region()
        used += hit
        used2 += net2
        usedv += vias
        for r in rects(hit, dbu):
            print("PIN %s Metal1 %.3f %.3f %.3f %.3f" % ((name,) + r))
        for r in rects(vias, dbu):
            print("PIN %s Via1 %.3f %.3f %.3f %.3f" % ((name,) + r))
        for r in rects(net2, dbu):
            print("PIN %s Metal2 %.3f %.3f %.3f %.3f" % ((name,) + r))
    for r in rects(metal - used, dbu):
        print("OBS Metal1 %.3f %.3f %.3f %.3f" % r)
    for r in rects(v1 - usedv, dbu):
        print("OBS Via1 %.3f %.3f %.3f %.3f" % r)
    for r in rects(m2 - used2, dbu):
        print("OBS Metal2 %.3f %.3f %.3f %.3f" % r)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
