#!/usr/bin/env python3
"""antenna_diff.py -- the antenna diode area on each signal pin of a lab cell, from its GDS.

Usage: $PYTHON_EXE checks/antenna_diff.py <gds> <topcell>

Prints, in um2, one line per labelled signal pin:
  ANTDIFF <pin> <area>
where <area> is the Activ of every diode (Activ inside the kit's diode
recognition layer Recog.diode, T(L_recog)/T(recog_diode_dtype), as the
dantenna generator draws it and the kit's LVS reads it) that a Cont joins to
the pin's Metal1 (the merged Metal1 polygon under the pin label).  This is
the LEF's ANTENNADIFFAREA of the pin (the kit's sg13g2_antennanp: the sum of
its diodes' w x l).  A pin with no diode prints 0.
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
    dbu = ly.dbu

    def region(l, d):
        li = ly.find_layer(l, d)
        return db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()

    m1 = int(T["L_metal1"])
    metal = region(m1, 0).merged()
    activ = region(int(T["L_activ"]), 0)
    cont = region(int(T["L_cont"]), 0)
    recog = region(int(T["L_recog"]), int(T["recog_diode_dtype"]))
    diodes = (activ & recog).merged()
    li_txt = ly.find_layer(m1, int(T["label_dtype"]))
    if li_txt is None:
        return
    it = cell.begin_shapes_rec(li_txt)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            if t.string not in ("VDD", "VSS"):
                pt = db.Region(db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))
                net = metal.interacting(pt)
                cuts = cont.interacting(net) & net
                area = sum(p.area() for p in diodes.interacting(cuts).each()) * dbu * dbu
                print(f"ANTDIFF {t.string} {area:.4f}")
        it.next()


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
