#!/usr/bin/env python3
"""lef_check.py -- every LEF pin rectangle lies on a GDS shape of the same pin and layer.

Usage: $PYTHON_EXE checks/lef_check.py <lef> <gds_dir>

For every MACRO <cell> of the LEF, <gds_dir>/<cell>.gds is read with KLayout.
A pin's GDS shape is the merged Metal1 (tech T(L_metal1)/0) polygon that touches
the pin's Metal1 text label (T(label_dtype)) -- the same rule checks/gds_shapes.py
uses to write the LEF. Each "RECT" of a PIN's "LAYER Metal1" port must be covered
by that region (nothing outside it); a pin with no label in the GDS, or on a
layer other than Metal1, is an error. A GDS label that is not a LEF pin is
printed as a NOTE (not counted).

Prints one line per problem and "LEFCHECK <n macros> <n rects> <n errors>";
exit status 1 when any error was found.
"""
import os
import re
import sys
import klayout.db as db
import celab_tech


def parse_lef(path):
    """dict macro -> dict pin -> list of (layer, x1, y1, x2, y2) in um."""
    macros = {}
    macro = pin = layer = None
    with open(path) as f:
        for raw in f:
            w = raw.split()
            if not w:
                continue
            if w[0] == "MACRO":
                macro = w[1]
                macros[macro] = {}
            elif w[0] == "PIN" and macro:
                pin = w[1]
                macros[macro][pin] = []
            elif w[0] == "OBS":
                pin = None
            elif w[0] == "END" and len(w) > 1 and w[1] == pin:
                pin = None
            elif w[0] == "END" and len(w) > 1 and w[1] == macro:
                macro = pin = None
            elif w[0] == "LAYER":
                layer = w[1]
            elif w[0] == "RECT" and macro and pin:
                x1, y1, x2, y2 = (float(v) for v in w[1:5])
                macros[macro][pin].append((layer, x1, y1, x2, y2))
    return macros


def pin_regions(gds, top, T):
    """dict label -> merged Metal1 region (dbu) touching that label, and dbu."""
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"no cell {top} in {gds}")
    m1 = int(T["L_metal1"])
    li = ly.find_layer(m1, 0)
    metal = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    out = {}
    lt = ly.find_layer(m1, int(T["label_dtype"]))
    if lt is not None:
        it = cell.begin_shapes_rec(lt)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                hit = metal.interacting(db.Region(db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1)))
                out.setdefault(t.string, db.Region())
                out[t.string] += hit
            it.next()
    return out, ly.dbu


def main(lef, gdsdir):
    T = celab_tech.load()
    macros = parse_lef(lef)
    errors = nrect = 0
    for macro, pins in sorted(macros.items()):
        gds = os.path.join(gdsdir, macro + ".gds")
        if not os.path.exists(gds):
            print(f"ERROR {macro}: no {gds}")
            errors += 1
            continue
        regions, dbu = pin_regions(gds, macro, T)
        for pin, rects in sorted(pins.items()):
            if pin not in regions or regions[pin].is_empty():
                print(f"ERROR {macro} {pin}: no Metal1 shape under a '{pin}' label in the GDS")
                errors += 1
                continue
            for layer, x1, y1, x2, y2 in rects:
                nrect += 1
                if layer != "Metal1":
                    print(f"ERROR {macro} {pin}: RECT on {layer}, the GDS pin is on Metal1")
                    errors += 1
                    continue
                box = db.Region(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
                off = box - regions[pin]
                if not off.is_empty():
                    b = off.bbox()
                    print(f"ERROR {macro} {pin}: RECT {x1} {y1} {x2} {y2} leaves the pin's GDS shape "
                          f"(outside part {b.left*dbu:.3f} {b.bottom*dbu:.3f} {b.right*dbu:.3f} {b.top*dbu:.3f})")
                    errors += 1
        for label in sorted(regions):
            if label not in pins:
                print(f"NOTE {macro}: GDS Metal1 label {label} is not a LEF pin (internal net label on the pin text layer?)")
    print(f"LEFCHECK {len(macros)} {nrect} {errors}")
    return 1 if errors else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1], sys.argv[2]))
