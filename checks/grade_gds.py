#!/usr/bin/env python3
"""checks/grade_gds.py -- what the grader needs to know about a submitted GDS.

Usage (KLayout Python, $PYTHON_EXE):
    grade_gds.py <gds> <expected top> <kit stdcell gds>

Prints one fact a line (microns), read by tcl/celab/grade.tcl:
  CELLS <name>...          every cell in the file
  TOPS <name>...           the top cells
  KIT <cell> <why>         a cell that is a kit cell: kit name (sg13g2_* or a
                           name of the kit library), the same shapes as a
                           kit cell under another name, or (the expected top,
                           flattened) a copy of a kit cell by geometry
                           (checks/kitcopy.py: per-layer XOR within
                           T(kitcopy_frac) in one of eight orientations)
  SHAPES <n>               drawn shapes under the expected top (texts and the
                           prBoundary not counted), 0 when it is missing
  BBOX <x1> <y1> <x2> <y2> bounding box of the expected top (all layers)
  BOUNDARY <x1> <y1> <x2> <y2>   the 189/4 boundary box, or "BOUNDARY -"
  PINS <name>...           labels on pin/text purposes (datatype 2 and 25, any
                           layer) in the expected top cell itself
Exit 0 when the file was read, 2 when it could not be read as GDS.
"""
import hashlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import celab_tech  # noqa: E402
import kitcopy  # noqa: E402
import klayout.db as db  # noqa: E402


def fingerprint(ly, cell):
    """Hash of a cell's own shapes (layer, datatype, polygon points in dbu at
    1 nm), independent of the cell's name and of shape order."""
    scale = ly.dbu / 0.001
    items = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in cell.shapes(li).each():
            if s.is_text():
                continue
            if not (s.is_box() or s.is_polygon() or s.is_path()):
                continue
            pts = tuple((int(round(p.x * scale)), int(round(p.y * scale)))
                        for p in s.polygon.each_point_hull())
            items.append((info.layer, info.datatype, pts))
    if not items:
        return None
    items.sort()
    return hashlib.sha1(repr(items).encode()).hexdigest()


def main(gds, top, kitgds):
    T = celab_tech.load()
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:  # noqa: BLE001 -- any reader error means "not a GDS we can read"
        print("ERROR cannot read %s as GDS: %s" % (gds, str(e).splitlines()[0]))
        return 2
    kit = db.Layout()
    kit.read(kitgds)
    kit_names = set(c.name for c in kit.each_cell())
    kit_fp = {}
    for c in kit.each_cell():
        f = fingerprint(kit, c)
        if f:
            kit_fp[f] = c.name
    print("CELLS " + " ".join(c.name for c in ly.each_cell()))
    print("TOPS " + " ".join(c.name for c in ly.top_cells()))
    for c in ly.each_cell():
        if c.name.lower().startswith("sg13g2_") or c.name in kit_names:
            print("KIT %s named as a kit cell" % c.name)
            continue
        f = fingerprint(ly, c)
        if f in kit_fp:
            print("KIT %s has the shapes of kit cell %s" % (c.name, kit_fp[f]))
    cell = ly.cell(top)
    if cell is not None:
        best = kitcopy.closest(ly, cell, kit, T)
        if kitcopy.verdict(best, T) == "COPY":
            score, kname, oname, x, fr = best
            print("KIT %s is a copy of kit cell %s (%s at x %.2f um): XOR %s, all within %g"
                  % (top, kname, oname, x, ", ".join("%s %.3f" % (n, fr[n]) for n in kitcopy.LAYERS),
                     float(T["kitcopy_frac"])))
    if cell is None:
        print("SHAPES 0")
        print("BBOX -")
        print("BOUNDARY -")
        print("PINS")
        return 0
    bl = (T["boundary_layer"], T["boundary_dtype"])
    n = 0
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if (info.layer, info.datatype) == bl:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            if not it.shape().is_text():
                n += 1
            it.next()
    print("SHAPES %d" % n)
    b = cell.dbbox()
    print("BBOX -" if b.empty() else "BBOX %.3f %.3f %.3f %.3f" % (b.left, b.bottom, b.right, b.top))
    li = ly.find_layer(*bl)
    if li is None or db.Region(cell.begin_shapes_rec(li)).is_empty():
        print("BOUNDARY -")
    else:
        r = db.Region(cell.begin_shapes_rec(li)).bbox()
        d = ly.dbu
        print("BOUNDARY %.3f %.3f %.3f %.3f" % (r.left * d, r.bottom * d, r.right * d, r.top * d))
    pins = []
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype not in (T["pin_dtype"], T["label_dtype"]):
            continue
        for s in cell.shapes(li).each():
            if s.is_text() and s.text.string not in pins:
                pins.append(s.text.string)
    print("PINS " + " ".join(pins))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.stderr.write(__doc__)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
