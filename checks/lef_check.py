#!/usr/bin/env python3
"""lef_check.py -- every LEF pin rectangle lies on a GDS shape of the same pin and layer.

Usage: $PYTHON_EXE checks/lef_check.py <lef> <gds_dir>

For every MACRO <cell> of the LEF, <gds_dir>/<cell>.gds is read with KLayout.
A pin's GDS shape is the merged Metal1 (tech T(L_metal1)/0) polygon that touches
the pin's Metal1 text label (T(label_dtype)) -- the same rule checks/gds_shapes.py
uses to write the LEF. For a signal pin (not VDD/VSS) the net is grown through
Via1 (T(L_via1)/0) to Metal2 (T(L_metal2)/0) and on to further Metal1 polygons,
to a fixed point; the pin then has a region on each of Metal1, Via1 and Metal2.
Each "RECT" of a PIN's port must be covered by the pin's region on the RECT's
LAYER (nothing outside it); a pin with no label in the GDS, a RECT on any other
layer, or a RECT on a layer where the pin has no shape is an error. A GDS label
that is not a LEF pin is printed as a NOTE (not counted).
A pin's ANTENNADIFFAREA must equal the Activ of the diodes (Activ inside the
kit's Recog.diode layer T(L_recog)/T(recog_diode_dtype)) that a Cont joins to
the pin's Metal1, within 0.0001 um2; a pin joined to a diode with no
ANTENNADIFFAREA is an error too (a router would not know the diode is there).

Prints one line per problem and "LEFCHECK <n macros> <n rects> <n errors>";
exit status 1 when any error was found.
"""
import os
import re
import sys
import klayout.db as db
import celab_tech


ANTDIFF = {}   # (macro, pin) -> ANTENNADIFFAREA read from the LEF


def parse_lef(path):
    """dict macro -> dict pin -> list of (layer, x1, y1, x2, y2) in um;
    ANTENNADIFFAREA values go to ANTDIFF."""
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
            elif w[0] == "ANTENNADIFFAREA" and macro and pin:
                ANTDIFF[(macro, pin)] = float(w[1])
            elif w[0] == "LAYER":
                layer = w[1]
            elif w[0] == "RECT" and macro and pin:
                x1, y1, x2, y2 = (float(v) for v in w[1:5])
                macros[macro][pin].append((layer, x1, y1, x2, y2))
    return macros


def pin_regions(gds, top, T):
    """dict label -> dict layer name -> merged region (dbu) of that pin's net, and dbu."""
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"no cell {top} in {gds}")

    def region(l, d=0):
        li = ly.find_layer(int(l), int(d))
        return db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()

    metal = region(T["L_metal1"]).merged()
    diodes = (region(T["L_activ"]) & region(T["L_recog"], T["recog_diode_dtype"])).merged()
    cont = region(T["L_cont"])
    via1 = region(T["L_via1"])
    metal2 = region(T["L_metal2"]).merged()
    out = {}
    lt = ly.find_layer(int(T["L_metal1"]), int(T["label_dtype"]))
    if lt is not None:
        it = cell.begin_shapes_rec(lt)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                m1 = metal.interacting(db.Region(db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1)))
                m2 = db.Region()
                if t.string not in ("VDD", "VSS") and not m1.is_empty():
                    while True:
                        n1, n2 = m1.count(), m2.count()
                        m2 = metal2.interacting(via1.interacting(m1))
                        m1 = metal.interacting(via1.interacting(m2) + m1)
                        if m1.count() == n1 and m2.count() == n2:
                            break
                v = via1.interacting(m2) if not m2.is_empty() else db.Region()
                d = out.setdefault(t.string, {"Metal1": db.Region(), "Via1": db.Region(), "Metal2": db.Region()})
                d["Metal1"] += m1
                d["Via1"] += v
                d["Metal2"] += m2
                m1l = metal.interacting(db.Region(db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1)))
                cuts = cont.interacting(m1l) & m1l
                d["diode"] = d.get("diode", 0.0) + sum(q.area() for q in diodes.interacting(cuts).each())
            it.next()
    for d in out.values():
        for k in ("Metal1", "Via1", "Metal2"):
            d[k] = d[k].merged()
        d["diode"] = d.get("diode", 0.0) * ly.dbu * ly.dbu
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
            if pin not in regions or regions[pin]["Metal1"].is_empty():
                print(f"ERROR {macro} {pin}: no Metal1 shape under a '{pin}' label in the GDS")
                errors += 1
                continue
            for layer, x1, y1, x2, y2 in rects:
                nrect += 1
                if layer not in regions[pin]:
                    print(f"ERROR {macro} {pin}: RECT on {layer}, a pin is only on Metal1, Via1 or Metal2")
                    errors += 1
                    continue
                if regions[pin][layer].is_empty():
                    print(f"ERROR {macro} {pin}: RECT {x1} {y1} {x2} {y2} on {layer}, the pin's GDS net has no {layer}")
                    errors += 1
                    continue
                box = db.Region(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
                off = box - regions[pin][layer]
                if not off.is_empty():
                    b = off.bbox()
                    print(f"ERROR {macro} {pin}: RECT {x1} {y1} {x2} {y2} on {layer} leaves the pin's GDS shape "
                          f"(outside part {b.left*dbu:.3f} {b.bottom*dbu:.3f} {b.right*dbu:.3f} {b.top*dbu:.3f})")
                    errors += 1
        for pin in sorted(pins):
            if pin not in regions:
                continue
            have = regions[pin]["diode"]
            if (macro, pin) in ANTDIFF and abs(ANTDIFF[(macro, pin)] - have) > 1e-4:
                print(f"ERROR {macro} {pin}: ANTENNADIFFAREA {ANTDIFF[(macro, pin)]}, the GDS has {have:.4f} um2 of diode on the pin")
                errors += 1
            elif (macro, pin) not in ANTDIFF and have > 0:
                print(f"ERROR {macro} {pin}: {have:.4f} um2 of diode on the pin in the GDS, no ANTENNADIFFAREA in the LEF")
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
