#!/usr/bin/env python3
"""checks/kitcopy.py -- is a layout a copy of a kit cell, by geometry? (KLayout Python)

Usage ($PYTHON_EXE):  kitcopy.py <gds> <cell> [kit gds]
    prints "KITCOPY <cell> <verdict> closest=<kit cell>/<orientation>@<x um>
            activ=<f> gatpoly=<f> metal1=<f>" and exits 1 when it is a copy.

The cell (flattened) is compared with every kit cell (kit GDS read in place)
that fits in its row: the kit cell in each of the eight orientations (four
rotations, each also mirrored), moved to every site offset inside the cell's
boundary (prBoundary 189/4). Per layer (Activ, GatPoly, Metal1: tech/celab.tcl
L_activ, L_gatpoly, L_metal1) the difference is

    frac = area(cell window XOR kit cell) / max(area(cell window), area(kit cell))

(window: the columns of the kit cell's boundary at that offset, any height, as
ties and rails reach past the boundary; both sides clipped to it; 0 when both
are empty). The cell is a COPY of the kit cell when, for one
orientation and offset, frac <= T(kitcopy_frac) on all three layers: a kit cell
with a box added, a shape moved by a grid step or a via added is still a copy;
a cell drawn on its own differs by more on at least one layer.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import celab_tech  # noqa: E402
import klayout.db as db  # noqa: E402

LAYERS = ("activ", "gatpoly", "metal1")


def kit_gds():
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds",
                        "sg13g2_stdcell.gds")


def regions(ly, cell, T):
    """(boundary box, {layer: merged Region}) of a cell, flattened, moved so
    that the boundary's lower left is at 0,0; (None, None) without boundary"""
    bl = ly.find_layer(int(T["boundary_layer"]), int(T["boundary_dtype"]))
    if bl is None or cell.bbox_per_layer(bl).empty():
        return None, None
    b = db.Region(cell.begin_shapes_rec(bl)).bbox()
    t = db.Trans(-b.left, -b.bottom)
    out = {}
    for name in LAYERS:
        li = ly.find_layer(int(T["L_" + name]), 0)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out[name] = r.merged().transformed(t)
    return db.Box(0, 0, b.width(), b.height()), out


def orientations(box):
    """the eight orientations of a box at 0,0: [(name, Trans keeping it at 0,0)]"""
    out = []
    for rot in range(4):
        for mirror in (False, True):
            t = db.Trans(rot, mirror, 0, 0)
            b = box.transformed(t)
            out.append(("%s%d" % ("m" if mirror else "r", rot * 90), db.Trans(-b.left, -b.bottom) * t))
    return out


def frac(a, b):
    """XOR area over the larger of the two areas (0 when both are empty)"""
    den = max(a.area(), b.area())
    return (a ^ b).area() / den if den else 0.0


def closest(ly, cell, kit, T):
    """the kit cell closest to cell: (score, kit name, orientation, x um, {layer: frac})
    score = the largest of the three fractions; None when nothing fits"""
    sbox, sub = regions(ly, cell, T)
    if sbox is None:
        return None
    site = int(round(T["site_w"] / ly.dbu))
    best = None
    for kc in kit.each_cell():
        kbox, kr = regions(kit, kc, T)
        if kbox is None:
            continue
        for oname, t in orientations(kbox):
            kb = kbox.transformed(t)
            if kb.height() != sbox.height() or kb.width() > sbox.width():
                continue
            kt = {n: r.transformed(t) for n, r in kr.items()}
            for o in range(0, sbox.width() - kb.width() + 1, site):
                # the window: the kit cell's columns, any height (ties and rails
                # reach past the boundary's bottom and top)
                win = db.Region(db.Box(o, -kb.height(), o + kb.width(), 2 * kb.height()))
                fr = {n: frac(sub[n] & win, kt[n].moved(o, 0) & win) for n in LAYERS}
                score = max(fr.values())
                if best is None or score < best[0]:
                    best = (score, kc.name, oname, o * ly.dbu, fr)
    return best


def verdict(best, T):
    """text: "COPY" when every layer is within T(kitcopy_frac), else "differs" """
    return "COPY" if best is not None and best[0] <= float(T["kitcopy_frac"]) else "differs"


def line(cell, best, T):
    if best is None:
        return "KITCOPY %s differs closest=- (no kit cell fits its boundary)" % cell
    score, kname, oname, x, fr = best
    return "KITCOPY %s %s closest=%s/%s@%.2f %s" % (
        cell, verdict(best, T), kname, oname, x, " ".join("%s=%.3f" % (n, fr[n]) for n in LAYERS))


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    T = celab_tech.load()
    ly = db.Layout()
    ly.read(argv[1])
    kit = db.Layout()
    kit.read(argv[3] if len(argv) > 3 else kit_gds())
    best = closest(ly, ly.cell(argv[2]), kit, T)
    print(line(argv[2], best, T))
    return 1 if verdict(best, T) == "COPY" else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
