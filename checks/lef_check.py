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

Antenna data: every signal pin's net is grown further, to a fixed point,
through Cont (T(L_cont)) to GatPoly and to Activ not under GatPoly (source/
drain) and back up through Cont to Metal1: its gate area is GatPoly over Activ
on the net, its diffusion area the source/drain on the net. An INPUT with gate
area must carry ANTENNAGATEAREA, an OUTPUT with diffusion area
ANTENNADIFFAREA (so does any pin with diffusion on its net: the diode of
celab_antenna_1, a router must know it is there), and every ANTENNAGATEAREA / ANTENNADIFFAREA written must equal
the GDS value to 0.0001 um2 (the LEF has 4 decimals) (checks/antenna.py, which the LEF writer uses,
traces the nets with KLayout's LayoutToNetlist instead).

Prints one line per problem and "LEFCHECK <n macros> <n rects> <n errors>";
exit status 1 when any error was found.
"""
import os
import re
import sys
import klayout.db as db
import celab_tech


def parse_lef(path, ant=None):
    """dict macro -> dict pin -> list of (layer, x1, y1, x2, y2) in um; fills
    ant (if given) with macro -> pin -> {DIRECTION, ANTENNAGATEAREA, ANTENNADIFFAREA}."""
    if ant is None:
        ant = {}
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
            elif w[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA", "DIRECTION") and macro and pin:
                ant.setdefault(macro, {}).setdefault(pin, {})[w[0]] = w[1] if w[0] == "DIRECTION" else float(w[1])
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
            it.next()
    for d in out.values():
        for k in ("Metal1", "Via1", "Metal2"):
            d[k] = d[k].merged()
    # antenna: grow each signal net down through Cont to GatPoly and S/D Activ
    activ = region(T["L_activ"])
    poly = region(T["L_gatpoly"]).merged()
    cont = region(T["L_cont"])
    sd = (activ - poly).merged()
    dbu2 = ly.dbu * ly.dbu
    for name, d in out.items():
        if name in ("VDD", "VSS"):
            continue
        m1, m2 = d["Metal1"], d["Metal2"]
        g = s = db.Region()
        while True:
            n = (m1.count(), m2.count(), g.count(), s.count())
            c = cont.interacting(m1)
            g = poly.interacting(c)
            s = sd.interacting(c)
            m1 = metal.interacting(cont.interacting(g + s) + via1.interacting(m2)) + m1
            m1 = metal.interacting(m1)
            m2 = metal2.interacting(via1.interacting(m1))
            if (m1.count(), m2.count(), g.count(), s.count()) == n:
                break
        d["gate"] = (g & activ).area() * dbu2
        d["diff"] = s.area() * dbu2
    return out, ly.dbu


def main(lef, gdsdir):
    T = celab_tech.load()
    ant = {}
    macros = parse_lef(lef, ant)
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
            if pin in ("VDD", "VSS") or pin not in regions or "gate" not in regions[pin]:
                continue
            a = ant.get(macro, {}).get(pin, {})
            want = {"ANTENNAGATEAREA": regions[pin]["gate"], "ANTENNADIFFAREA": regions[pin]["diff"]}
            need = {"INPUT": "ANTENNAGATEAREA", "OUTPUT": "ANTENNADIFFAREA"}.get(a.get("DIRECTION"))
            if need and want[need] > 0 and need not in a:
                print(f"ERROR {macro} {pin}: no {need} (GDS {want[need]:.4f} um2)")
                errors += 1
            elif need != "ANTENNADIFFAREA" and want["ANTENNADIFFAREA"] > 0 and "ANTENNADIFFAREA" not in a:
                # a diode (celab_antenna_1) or any diffusion on an input: a router must know it
                print(f"ERROR {macro} {pin}: {want['ANTENNADIFFAREA']:.4f} um2 of diffusion on the pin in the GDS, no ANTENNADIFFAREA in the LEF")
                errors += 1
            for k in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
                if k in a and abs(a[k] - want[k]) > 1e-4:
                    print(f"ERROR {macro} {pin}: {k} {a[k]} but the GDS gives {want[k]:.4f} um2")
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
