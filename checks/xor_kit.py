#!/usr/bin/env python3
"""checks/xor_kit.py -- is a lab cell a copy of a kit cell?

Usage (KLayout Python, $PYTHON_EXE):
    xor_kit.py [--gds-dir DIR] [--kit GDS] [--max-area UM2] [cell ...]

For every lab cell (default: every cells/celab_*; layout DIR/<cell>.gds,
DIR default build/gds) and every kit cell of the same width (boundary 189/4,
kit library $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds,
read in place), the XOR of Activ, GatPoly and Metal1 (layer numbers from
tech/celab.tcl) is measured with the kit cell as drawn, mirrored in x
(x -> w - x), mirrored in y (y -> row_h - y) and both (a y mirror is how a
flipped row places a cell, so a copy taken from a flipped row is caught too).

A lab cell EQUALS a kit cell when, for one orientation, the XOR area of every
one of the three layers is at most --max-area (default T(xor_eq_um2)).

Output: one line per lab cell
    XOR <cell> sites=<n> closest=<kit cell>[/<orientation>] xor_um2=<total>
        (activ=<a> gatpoly=<g> metal1=<m>) frac=<total / union area> <verdict>
verdict: "differs" | "EQUALS <kit cell>" | "no-kit-width" (no kit cell that wide)
Exit status: 0 when no lab cell equals a kit cell, 1 when one does, 2 when a
lab layout is missing or unreadable.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import celab_tech  # noqa: E402
import klayout.db as db  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def layer_regions(layout, cell, layers):
    """Merged Region per (layer, datatype) of a cell, flattened."""
    out = {}
    for name, (ln, dt) in layers.items():
        li = layout.find_layer(ln, dt)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out[name] = r.merged()
    return out


def width_dbu(layout, cell, T):
    li = layout.find_layer(int(T["boundary_layer"]), int(T["boundary_dtype"]))
    if li is None:
        return None
    b = cell.bbox_per_layer(li)
    return None if b.empty() else (b.left, b.bottom, b.width(), b.height())


def orientations(w, h):
    """(name, transformation) of the kit cell: as drawn, mirrored in x, y, xy.
    w, h in database units; the mirrored cell keeps its 0..w x 0..h box."""
    return [
        ("r0", db.Trans(0, False, 0, 0)),
        ("mx", db.Trans(2, True, w, 0)),    # rot180 + mirror(x-axis) = mirror about the y axis, shifted by w
        ("my", db.Trans(0, True, 0, h)),    # mirror about the x axis, shifted by h
        ("mxy", db.Trans(2, False, w, h)),  # both = rotate 180 about the centre
    ]


def main():
    T = celab_tech.load()
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds-dir", default=os.path.join(ROOT, "build", "gds"))
    ap.add_argument("--kit", default=None)
    ap.add_argument("--max-area", type=float, default=float(T["xor_eq_um2"]))
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args()
    kit = a.kit or os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref",
                                "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
    cells = a.cells or sorted(d for d in os.listdir(os.path.join(ROOT, "cells")) if d.startswith("celab_"))
    layers = {"activ": (int(T["L_activ"]), 0), "gatpoly": (int(T["L_gatpoly"]), 0),
              "metal1": (int(T["L_metal1"]), 0)}

    kl = db.Layout()
    kl.read(kit)
    kit_by_w = {}
    for kc in kl.each_cell():
        b = width_dbu(kl, kc, T)
        if b is None:
            continue
        kit_by_w.setdefault(b[2] * kl.dbu, []).append(kc)
    print("XOR kit %s: %d cells, threshold %.4g um2 per layer" % (kit, sum(map(len, kit_by_w.values())), a.max_area))

    status = 0
    for name in cells:
        gds = os.path.join(a.gds_dir, name + ".gds")
        if not os.path.exists(gds):
            print("XOR %s no layout %s" % (name, gds))
            status = max(status, 2)
            continue
        ll = db.Layout()
        ll.read(gds)
        lc = ll.cell(name)
        b = width_dbu(ll, lc, T) if lc is not None else None
        if b is None:
            print("XOR %s no cell or no 189/4 boundary in %s" % (name, gds))
            status = max(status, 2)
            continue
        # compare in the kit's database unit, lab cell moved to its boundary origin
        if abs(ll.dbu - kl.dbu) > 1e-12:
            print("XOR %s database unit %g differs from the kit's %g" % (name, ll.dbu, kl.dbu))
            status = max(status, 2)
            continue
        wl = b[2] * ll.dbu
        lab = layer_regions(ll, lc, layers)
        shift = db.Trans(-b[0], -b[1])
        lab = {k: r.transformed(shift) for k, r in lab.items()}
        sites = wl / float(T["site_w"])
        cands = [kc for w, lst in kit_by_w.items() if abs(w - wl) < 1e-6 for kc in lst]
        if not cands:
            print("XOR %s sites=%g closest=- xor_um2=- no-kit-width" % (name, sites))
            continue
        best = None
        for kc in cands:
            kb = width_dbu(kl, kc, T)
            kr = layer_regions(kl, kc, layers)
            kr = {k: r.transformed(db.Trans(-kb[0], -kb[1])) for k, r in kr.items()}
            for oname, t in orientations(kb[2], kb[3]):
                per = {}
                union = 0.0
                for k in layers:
                    rk = kr[k].transformed(t)
                    per[k] = (lab[k] ^ rk).area() * kl.dbu ** 2
                    union += (lab[k] | rk).area() * kl.dbu ** 2
                tot = sum(per.values())
                if best is None or tot < best[0]:
                    best = (tot, kc.name, oname, per, union)
        tot, kname, oname, per, union = best
        equal = all(v <= a.max_area for v in per.values())
        verdict = ("EQUALS %s" % kname) if equal else "differs"
        if equal:
            status = max(status, 1)
        print("XOR %s sites=%g closest=%s/%s xor_um2=%.4f (activ=%.4f gatpoly=%.4f metal1=%.4f) frac=%.3f %s"
              % (name, sites, kname, oname, tot, per["activ"], per["gatpoly"], per["metal1"],
                 tot / union if union else 0.0, verdict))
    return status


if __name__ == "__main__":
    sys.exit(main())
