#!/usr/bin/env python3
"""checks/damage_gds.py -- make one scripted damage in a copy of a lab cell's GDS.

Usage (KLayout Python, $PYTHON_EXE):
    damage_gds.py <kind> <in.gds> <top> <out.gds> [args]

kinds (layer numbers and rule values from tech/celab.tcl):
  none                  plain copy (the baseline the damaged copies are judged against)
  spacing               Metal1 spacing cut below M1.b: the closest pair of distinct
                        Metal1 shapes facing each other is found (isolated_check),
                        and the first is extended towards the second until the gap is
                        T(m1_space) - T(damage_gap_cut)
  nocontact             the only Cont of a node removed: a Cont on GatPoly whose
                        GatPoly shape holds no other Cont (a gate input loses its
                        contact); else a Cont on Activ (outside the tie strips) that is
                        alone on its diffusion piece
  swap <P1> <P2>        pin labels P1 and P2 exchanged: each 8/25 text moves, with the
                        8/2 pin shape under it, to the other's place
  cut                   a Metal1 node cut in two: a band T(m1_space) wide is removed
                        (8/0 and 8/2) across a Metal1 net so that the pull-up contacts
                        (Cont on Activ in NWell) and the pull-down contacts (Cont on
                        Activ outside NWell) end up in different pieces (first choice),
                        on a net without a pin text (inner node) where one allows it;
                        among those, the cut that separates the widest driver (Activ
                        height under a contact) from the node's loads (its gate and Via1
                        contacts): a keeper cut off alone is a timing fault, not a logic
                        one; the band never covers a text; else a cut separating any two
                        contacts

Prints one line "DAMAGE <kind> <top>: <what was changed, um>" and exits 0, or
"NA <kind> <top>: <why the damage does not apply>" and exits 3.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import celab_tech  # noqa: E402
import klayout.db as db  # noqa: E402

T = celab_tech.load()
L_M1 = int(T["L_metal1"])
PIN = int(T["pin_dtype"])
TXT = int(T["label_dtype"])
L_CONT = int(T["L_cont"])
L_ACT = int(T["L_activ"])
L_POLY = int(T["L_gatpoly"])
L_NW = int(T["L_nwell"])
L_VIA1 = 19  # Via1 (kit layer map); only used as a contact of a Metal1 net


class NA(Exception):
    pass


class Cell:
    def __init__(self, path, top):
        self.ly = db.Layout()
        self.ly.read(path)
        self.c = self.ly.cell(top)
        if self.c is None:
            raise NA("no cell %s in %s" % (top, path))
        self.c.flatten(True)
        self.dbu = self.ly.dbu

    def li(self, ln, dt=0):
        return self.ly.layer(ln, dt)

    def region(self, ln, dt=0):
        return db.Region(self.c.shapes(self.li(ln, dt))).merged()

    def texts(self):
        out = []
        for s in self.c.shapes(self.li(L_M1, TXT)).each():
            if s.is_text():
                out.append(s)
        return out

    def u(self, um):
        return int(round(um / self.dbu))

    def um(self, v):
        return v * self.dbu

    def box_um(self, b):
        return "(%.3f,%.3f;%.3f,%.3f)" % (self.um(b.left), self.um(b.bottom), self.um(b.right), self.um(b.top))


def rail_names():
    return {"VDD", "VSS", "VPWR", "VGND"}


# ------------------------------------------------------------------- spacing
def d_spacing(cl):
    m1 = cl.region(L_M1) + cl.region(L_M1, PIN)
    m1 = m1.merged()
    space = cl.u(float(T["m1_space"]))
    gap = cl.u(float(T["m1_space"]) - float(T["damage_gap_cut"]))
    pairs = m1.isolated_check(cl.u(float(T["row_h"])), False, db.Metrics.Projection)
    best = None
    for ep in pairs.each():
        e1, e2 = ep.first, ep.second
        if e1.dx() == 0 and e2.dx() == 0:      # vertical edges facing in x
            lo = max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y))
            hi = min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y))
            d = abs(e1.p1.x - e2.p1.x)
            axis = "x"
        elif e1.dy() == 0 and e2.dy() == 0:    # horizontal edges facing in y
            lo = max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x))
            hi = min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x))
            d = abs(e1.p1.y - e2.p1.y)
            axis = "y"
        else:
            continue
        if hi - lo <= 0 or d < space:
            continue
        if best is None or d < best[0]:
            best = (d, axis, e1, e2, lo, hi)
    if best is None:
        raise NA("no two Metal1 shapes face each other")
    d, axis, e1, e2, lo, hi = best
    # a stub at least the Metal1 width (or the whole overlap), centred on the overlap
    w = min(hi - lo, max(cl.u(float(T["m1_w"])), cl.u(0.3)))
    mid = (lo + hi) // 2
    a, b = mid - w // 2, mid - w // 2 + w
    if axis == "x":
        x1, x2 = e1.p1.x, e2.p1.x
        s = 1 if x2 > x1 else -1
        xe = x2 - s * gap
        box = db.Box(min(x1, xe), a, max(x1, xe), b)
    else:
        y1, y2 = e1.p1.y, e2.p1.y
        s = 1 if y2 > y1 else -1
        ye = y2 - s * gap
        box = db.Box(a, min(y1, ye), b, max(y1, ye))
    cl.c.shapes(cl.li(L_M1)).insert(box)
    return "Metal1 gap %.3f um cut to %.3f um: stub %s added" % (cl.um(d), cl.um(gap), cl.box_um(box))


# ----------------------------------------------------------------- nocontact
def d_nocontact(cl):
    conts = [s for s in cl.c.shapes(cl.li(L_CONT)).each() if s.is_box() or s.is_polygon()]
    poly = cl.region(L_POLY)
    act = cl.region(L_ACT)
    diff = (act - poly).merged()   # diffusion pieces: Activ split by gates
    vss_top = cl.u(float(T["vss_y"]) + float(T["rail_w"]) / 2)
    vdd_bot = cl.u(float(T["vdd_y"]) - float(T["rail_w"]) / 2)
    creg = [(s, db.Region(s.bbox())) for s in conts]

    def alone(piece_region, cont):
        n = 0
        for s, r in creg:
            if not (r & piece_region).is_empty():
                n += 1
        return n == 1

    for kind, pieces in (("GatPoly", poly), ("Activ", diff)):
        for s, r in creg:
            b = s.bbox()
            if b.bottom < vss_top or b.top > vdd_bot:
                continue   # tie contacts under the rails
            for p in pieces.each():
                pr = db.Region(p)
                if (pr & r).is_empty():
                    continue
                if alone(pr, s):
                    where = cl.box_um(b)
                    s.delete()
                    return "Cont %s removed: the only contact of its %s shape" % (where, kind)
    raise NA("no node has a single contact")


# ---------------------------------------------------------------------- swap
def d_swap(cl, p1, p2):
    texts = {t.text_string: t for t in cl.texts()}
    for p in (p1, p2):
        if p not in texts:
            raise NA("no pin text %s" % p)
    pins = cl.c.shapes(cl.li(L_M1, PIN))
    moves = []
    for a, b in ((p1, p2), (p2, p1)):
        ta, tb = texts[a].text_trans.disp, texts[b].text_trans.disp
        shape = None
        for s in pins.each():
            if s.bbox().contains(ta):
                shape = s
                break
        moves.append((texts[a], shape, tb - ta))
    done = []
    for t, shape, dv in moves:
        done.append("%s moved by (%.3f,%.3f)" % (t.text_string, cl.um(dv.x), cl.um(dv.y)))
        t.transform(db.Trans(dv))
        if shape is not None:
            shape.transform(db.Trans(dv))
    return "pin labels swapped: " + ", ".join(done)


# ----------------------------------------------------------------------- cut
def d_cut(cl):
    m1 = (cl.region(L_M1) + cl.region(L_M1, PIN)).merged()
    nw = cl.region(L_NW)
    act = cl.region(L_ACT)
    poly = cl.region(L_POLY)
    band = cl.u(float(T["m1_space"]))
    texts = cl.texts()
    rails = rail_names()
    # every contact carries the id of the conductor under it (GatPoly piece,
    # diffusion piece = Activ split by gates, Metal2 piece for a Via1): a cut
    # only counts when no conductor reconnects the pieces
    diff = (act - poly).merged()
    m2 = cl.region(10)
    pieces_of = {"g": list(poly.each()), "d": list(diff.each()), "v": list(m2.each())}
    contacts = []   # (box, kind, node id)
    for ln in (L_CONT, L_VIA1):
        for s in cl.c.shapes(cl.li(ln)).each():
            b = s.bbox()
            r = db.Region(b)
            if ln == L_VIA1:
                k, grp = "v", "v"
            elif not (r & poly).is_empty():
                k, grp = "g", "g"
            elif not (r & act).is_empty():
                k, grp = ("p" if not (r & nw).is_empty() else "n"), "d"
            else:
                continue
            nid = None
            for i, pc in enumerate(pieces_of[grp]):
                if not (db.Region(pc) & r).is_empty():
                    nid = (grp, i)
                    break
            contacts.append((b, k, nid))
    # device width of each diffusion piece (devices are drawn with W along y)
    dwidth = {("d", i): pc.bbox().height() for i, pc in enumerate(pieces_of["d"])}

    cands = []
    for poly_ in m1.each():
        pr = db.Region(poly_)
        tx = [t for t in texts if poly_.inside(t.text_trans.disp)]
        if any(t.text_string in rails for t in tx):
            continue
        cs = [(b, k, n) for b, k, n in contacts if not (pr & db.Region(b)).is_empty()]
        if len(cs) < 2:
            continue
        bb = poly_.bbox()
        for axis in ("y", "x"):
            spans = sorted(((b.bottom, b.top) if axis == "y" else (b.left, b.right)) for b, _, _ in cs)
            for (_, hi), (lo, _) in zip(spans, spans[1:]):
                if lo - hi < band:
                    continue
                for start in (hi + (lo - hi - band) // 2, hi, lo - band):
                    if axis == "y":
                        cutbox = db.Box(bb.left, start, bb.right, start + band)
                    else:
                        cutbox = db.Box(start, bb.bottom, start + band, bb.top)
                    if any(cutbox.contains(t.text_trans.disp) for t in tx):
                        continue
                    cut = pr & db.Region(cutbox)
                    pieces = list((pr - cut).merged().each())
                    kinds = []
                    nodes = []
                    for pc in pieces:
                        pcr = db.Region(pc)
                        on = [(k, n) for b, k, n in cs if not (pcr & db.Region(b)).is_empty()]
                        if on:
                            kinds.append({k for k, _ in on})
                            nodes.append({n for _, n in on})
                    if len(kinds) < 2:
                        continue
                    # pieces joined again through a shared conductor are not cut
                    if any(nodes[i] & nodes[j] for i in range(len(nodes)) for j in range(i + 1, len(nodes))):
                        continue
                    pn = any("p" in k and "n" not in k for k in kinds) and any("n" in k for k in kinds)
                    # strict: one piece holds only pull-up, another only pull-down
                    # diffusion (with parallel fingers a piece may keep both, and
                    # the node still switches)
                    strict = pn and any("n" in k and "p" not in k for k in kinds)
                    # drive cut off from the loads: the widest diffusion under a
                    # contact of a piece that holds no gate or Via1 contact (no
                    # load). A narrow cut-off driver is a keeper (feedback, weak):
                    # its loss leaves the logic working (a timing / hold-margin
                    # fault no functional bench sees); cutting the node's main
                    # driver from its gates is the open a simulation must catch
                    off = 0
                    for ks, ns in zip(kinds, nodes):
                        if "g" in ks or "v" in ks:
                            continue
                        off = max([off] + [dwidth[n] for n in ns if n is not None and n[0] == "d"])
                    score = (0 if strict else 1 if pn else 2, 0 if not tx else 1, -off, cut.area())
                    cands.append((score, cutbox, cut, [t.text_string for t in tx], strict))
                    break
    if not cands:
        raise NA("no Metal1 net can be cut between two of its contacts")
    cands.sort(key=lambda c: c[0])
    _, cutbox, cut, tx, strict = cands[0]
    for dt in (0, PIN):
        sh = cl.c.shapes(cl.li(L_M1, dt))
        r = db.Region(sh).merged() - cut
        sh.clear()
        sh.insert(r)
    what = "inner node" if not tx else "node %s" % ",".join(tx)
    how = "pull-up from pull-down separated" if strict else "two contacts separated; pull-up and pull-down still joined"
    return "Metal1 %s cut (%s): band %s removed" % (what, how, cl.box_um(cutbox))


def main():
    if len(sys.argv) < 5:
        raise SystemExit(__doc__)
    kind, src, top, out = sys.argv[1:5]
    global T
    T = celab_tech.for_cell(top)     # the 3.3 V template for a cell of T(hv_cells)
    extra = sys.argv[5:]
    try:
        cl = Cell(src, top)
        if kind == "none":
            what = "copy"
        elif kind == "spacing":
            what = d_spacing(cl)
        elif kind == "nocontact":
            what = d_nocontact(cl)
        elif kind == "swap":
            if len(extra) != 2:
                raise SystemExit("swap needs two pin names")
            what = d_swap(cl, *extra)
        elif kind == "cut":
            what = d_cut(cl)
        else:
            raise SystemExit("unknown damage %s" % kind)
    except NA as e:
        print("NA %s %s: %s" % (kind, top, e))
        return 3
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.clear_cells()
    opt.add_cell(cl.c.cell_index())
    cl.ly.write(out, opt)
    print("DAMAGE %s %s: %s" % (kind, top, what))
    return 0


if __name__ == "__main__":
    sys.exit(main())
