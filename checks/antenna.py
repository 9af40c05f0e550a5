#!/usr/bin/env python3
"""antenna.py -- antenna areas of each signal pin of one lab cell, from its GDS.

Usage: $PYTHON_EXE checks/antenna.py <gds> <topcell>

Prints, in um2, one line per labelled pin (Metal1 text 8/25):
  ANT <pin> GATE <gate area> DIFF <diffusion area>
gate area: GatPoly over Activ on the pin's net (the gates it drives);
diffusion area: Activ not under GatPoly on the pin's net (the source/drain it
touches). The net is traced by KLayout's LayoutToNetlist through
GatPoly - Cont - Activ(S/D) - Cont - Metal1 - Via1 - Metal2, the layers of the
kit layer map (tech/celab.tcl L_*). The LEF writer (tcl/celab/views.tcl) writes
them as ANTENNAGATEAREA (inputs) and ANTENNADIFFAREA (outputs);
checks/lef_check.py checks the LEF against the GDS with its own tracing.
"""
import sys
import klayout.db as db
import celab_tech


def main(gds, top):
    T = celab_tech.load()
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    if cell is None:
        sys.exit(f"no cell {top} in {gds}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    L = lambda name: l2n.make_layer(ly.layer(int(T[name]), 0), name)
    activ, poly, cont, m1 = L("L_activ"), L("L_gatpoly"), L("L_cont"), L("L_metal1")
    via1, m2 = L("L_via1"), L("L_metal2")
    lbl = l2n.make_text_layer(ly.layer(int(T["L_metal1"]), int(T["label_dtype"])), "lbl")
    sd = activ - poly
    l2n.register(sd, "sd")
    for a, b in ((poly, cont), (sd, cont), (cont, m1), (m1, via1), (via1, m2), (m1, lbl)):
        l2n.connect(a, b)
    for x in (poly, sd, cont, m1, via1, m2):
        l2n.connect(x)
    l2n.extract_netlist()
    nl = l2n.netlist()
    circ = nl.circuit_by_name(top)
    dbu = ly.dbu
    for net in circ.each_net():
        names = set()
        for t in l2n.shapes_of_net(net, lbl, True).each():
            names.add(t.string)
        if not names:
            continue
        gate = (l2n.shapes_of_net(net, poly, True) & activ).area() * dbu * dbu
        diff = l2n.shapes_of_net(net, sd, True).merged().area() * dbu * dbu
        for n in sorted(names):
            print(f"ANT {n} GATE {gate:.4f} DIFF {diff:.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
