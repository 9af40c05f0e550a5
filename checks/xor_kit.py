#!/usr/bin/env python3
"""checks/xor_kit.py -- is a lab cell a copy of a kit cell?

Usage (KLayout Python, $PYTHON_EXE):
    xor_kit.py [--gds-dir DIR] [--kit GDS] [cell ...]

For every lab cell (default: every cells/celab_*; layout DIR/<cell>.gds,
DIR default build/gds) checks/kitcopy.py finds the closest kit cell (kit
library $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds,
read in place): eight orientations, every site offset, per-layer XOR fraction
of Activ, GatPoly and Metal1. A lab cell EQUALS a kit cell when all three
fractions are at most T(kitcopy_frac).

Output: one line per lab cell
    XOR <cell> sites=<n> closest=<kit cell>/<orientation>@<x> activ=<f> gatpoly=<f> metal1=<f> <verdict>
verdict: "differs" | "EQUALS <kit cell>"
Exit status: 0 when no lab cell equals a kit cell, 1 when one does, 2 when a
lab layout is missing or unreadable.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import celab_tech  # noqa: E402
import kitcopy  # noqa: E402
import klayout.db as db  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    T = celab_tech.load()
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds-dir", default=os.path.join(ROOT, "build", "gds"))
    ap.add_argument("--kit", default=None)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args()
    kit = db.Layout()
    kit.read(a.kit or kitcopy.kit_gds())
    cells = a.cells or sorted(d for d in os.listdir(os.path.join(ROOT, "cells")) if d.startswith("celab_"))
    print("XOR kit: %d cells, threshold %.3g per layer (XOR / larger area)" % (kit.cells(), float(T["kitcopy_frac"])))
    status = 0
    for name in cells:
        gds = os.path.join(a.gds_dir, name + ".gds")
        if not os.path.exists(gds):
            print("XOR %s no layout %s" % (name, gds))
            status = max(status, 2)
            continue
        ly = db.Layout()
        ly.read(gds)
        c = ly.cell(name)
        best = kitcopy.closest(ly, c, kit, T) if c is not None else None
        if best is None and c is not None and kitcopy.regions(ly, c, T)[0] is not None:
            # a boundary no kit cell fits (a 3.3 V cell's row is taller than
            # every kit cell): no kit cell can be a copy of it
            h = kitcopy.regions(ly, c, T)[0].height() * ly.dbu
            print("XOR %s closest=- (no kit cell fits its %.3f um high boundary) differs" % (name, h))
            continue
        if best is None:
            print("XOR %s no cell or no 189/4 boundary in %s" % (name, gds))
            status = max(status, 2)
            continue
        score, kname, oname, x, fr = best
        copy = kitcopy.verdict(best, T) == "COPY"
        status = max(status, 1 if copy else 0)
        print("XOR %s closest=%s/%s@%.2f %s %s" % (name, kname, oname, x,
              " ".join("%s=%.3f" % (n, fr[n]) for n in kitcopy.LAYERS), ("EQUALS " + kname) if copy else "differs"))
    return status


if __name__ == "__main__":
    sys.exit(main())
