#!/usr/bin/env python3
"""checks/template_check.py -- check a lab cell against the lab-0 template.

Usage (KLayout Python, $PYTHON_EXE):
    template_check.py <gds> <topcell>          full check
    template_check.py --width <gds> <topcell>  print the width in sites only

Every expected figure comes from tech/celab.tcl through celab_tech.py.
Checked (all on the flattened top cell):
  boundary   one 189/4 box at x=0 y=0, height row_h, width n * site_w
  rails      Metal1 VSS/VDD rails cover 0..w at vss_y/vdd_y +- rail_w/2, no
             Metal1 beyond the rails' outer edges or left/right of the boundary,
             and each rail's inner edge is where the template puts it
  nwell      NWell is exactly x -nwell_x_ext..w+nwell_x_ext, y nwell_y1..nwell_y2
  psd        the tie strip (and, in a cell with PMOS gates, the PMOS strip)
             covered over -psd_x_ext..w+psd_x_ext; no pSD beyond those x; no
             pSD over the ntap band
  ties       ptap: Activ over ptap_y1..y2 full width in pSD and outside NWell,
             with a Cont under the VSS rail; ntap: Activ over ntap_y1..y2 full
             width inside NWell outside pSD with a Cont under the VDD rail.
             A cell with neither tie is reported "tapless" (it relies on tap
             cells: see celab_tap_1); one tie without the other fails.
  pins       every 8/25 text sits on an 8/2 shape inside the cell (the
             boundary plus the rail halves past its bottom and top edge), every
             8/2 shape carries a text, no 8/2 shape outside that area,
             VDD text on the VDD rail and VSS text on the VSS rail
  grid       every shape vertex and text on the T(grid) grid
  thkox      a cell of T(hv_cells) is checked against the 3.3 V template
             (every T(hv_<name>) in place of T(<name>)) and must have one
             ThickGateOx rectangle x -tgo_x_ext..w+tgo_x_ext, y tgo_y1..tgo_y2
             with every Activ inside it; a 1.2 V cell must have no ThickGateOx
Prints "FAIL <what>: <reason>" per problem, "NOTE ..." for remarks, and a last
line "TEMPLATE <top> pass|fail sites=<n>[ tapless]"; exit 0 on pass, 1 on fail.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import celab_tech  # noqa: E402
import klayout.db as db  # noqa: E402


class Check:
    def __init__(self, gds, top):
        self.T = celab_tech.for_cell(top)
        self.ly = db.Layout()
        self.ly.read(gds)
        self.cell = self.ly.cell(top)
        if self.cell is None:
            raise SystemExit("FAIL cell: no cell %s in %s\nTEMPLATE %s fail sites=0" % (top, gds, top))
        self.top = top
        self.dbu = self.ly.dbu
        self.fails = []
        self.notes = []

    # -- helpers --------------------------------------------------------
    def u(self, um):
        """microns -> database units (rounded)"""
        return int(round(um / self.dbu))

    def region(self, layer, dtype=0):
        li = self.ly.find_layer(layer, dtype)
        if li is None:
            return db.Region()
        r = db.Region(self.cell.begin_shapes_rec(li))
        r.merge()
        return r

    def box(self, x1, y1, x2, y2):
        return db.Region(db.Box(self.u(x1), self.u(y1), self.u(x2), self.u(y2)))

    def fail(self, what, why):
        self.fails.append("FAIL %s: %s" % (what, why))

    def um(self, v):
        return "%.3f" % (v * self.dbu)

    # -- boundary -------------------------------------------------------
    def boundary(self):
        T = self.T
        r = self.region(T["boundary_layer"], T["boundary_dtype"])
        if r.is_empty():
            self.fail("boundary", "no %d/%d boundary shape" % (T["boundary_layer"], T["boundary_dtype"]))
            return None
        if r.count() != 1 or not r.is_box():
            self.fail("boundary", "%d/%d is not one rectangle" % (T["boundary_layer"], T["boundary_dtype"]))
        b = r.bbox()
        if b.left != 0 or b.bottom != 0:
            self.fail("boundary", "lower-left corner at (%s, %s), template (0, 0)" % (self.um(b.left), self.um(b.bottom)))
        if b.height() != self.u(T["row_h"]):
            self.fail("boundary", "height %s um, template row_h %s" % (self.um(b.height()), T["row_h"]))
        sw = self.u(T["site_w"])
        if b.width() <= 0 or b.width() % sw != 0:
            self.fail("boundary", "width %s um is not a multiple of site_w %s" % (self.um(b.width()), T["site_w"]))
        return b

    # -- rails ----------------------------------------------------------
    def rails(self, w):
        T = self.T
        m1 = self.region(T["L_metal1"], 0)
        hw = T["rail_w"] / 2.0
        row = self.box(0, T["vss_y"] - hw, w * self.dbu, T["vdd_y"] + hw)
        for name, yc, outer in (("VSS", T["vss_y"], -1), ("VDD", T["vdd_y"], 1)):
            rail = self.box(0, yc - hw, w * self.dbu, yc + hw)
            gap = rail - m1
            if not gap.is_empty():
                g = gap.bbox()
                self.fail("%s rail" % name, "Metal1 does not cover y %.3f..%.3f over x 0..%s (missing x %s..%s y %s..%s)"
                          % (yc - hw, yc + hw, self.um(w), self.um(g.left), self.um(g.right), self.um(g.bottom), self.um(g.top)))
            # inner edge: Metal1 must stop at the rail edge somewhere along the
            # rail (a rail drawn wider has no edge there)
            yin = self.u(yc - outer * hw)
            # the one-grid band just inside the row next to the rail edge
            if outer > 0:
                band = db.Region(db.Box(0, yin - self.u(T["grid"]), w, yin))
            else:
                band = db.Region(db.Box(0, yin, w, yin + self.u(T["grid"])))
            if (band - m1).is_empty():
                self.fail("%s rail" % name, "Metal1 continues past the rail's inner edge y %.3f over the full width "
                          "(rail wider than rail_w %s)" % (yc - outer * hw, T["rail_w"]))
        out = m1 - row
        if not out.is_empty():
            g = out.bbox()
            self.fail("Metal1", "Metal1 outside the row (past a rail's outer edge or the boundary): x %s..%s y %s..%s"
                      % (self.um(g.left), self.um(g.right), self.um(g.bottom), self.um(g.top)))
        return m1

    # -- NWell ----------------------------------------------------------
    def nwell(self, w):
        T = self.T
        nw = self.region(T["L_nwell"], 0)
        want = self.box(-T["nwell_x_ext"], T["nwell_y1"], w * self.dbu + T["nwell_x_ext"], T["nwell_y2"])
        if nw.is_empty():
            self.fail("NWell", "no NWell")
            return nw
        if not (nw ^ want).is_empty():
            b = nw.bbox()
            self.fail("NWell", "NWell is x %s..%s y %s..%s (%d shape(s)), template x %.3f..%.3f y %.3f..%.3f"
                      % (self.um(b.left), self.um(b.right), self.um(b.bottom), self.um(b.top), nw.count(),
                         -T["nwell_x_ext"], w * self.dbu + T["nwell_x_ext"], T["nwell_y1"], T["nwell_y2"]))
        return nw

    # -- pSD ------------------------------------------------------------
    def psd(self, w, nw, has_pmos):
        T = self.T
        p = self.region(T["L_psd"], 0)
        x1, x2 = -T["psd_x_ext"], w * self.dbu + T["psd_x_ext"]
        strips = [("tie", T["psd_tie_y1"], T["psd_tie_y2"])]
        if has_pmos:
            strips.append(("PMOS", T["psd_p_y1"], T["psd_p_y2"]))
        for name, y1, y2 in strips:
            if not (self.box(x1, y1, x2, y2) - p).is_empty():
                self.fail("pSD", "%s strip x %.3f..%.3f y %.3f..%.3f not covered by pSD" % (name, x1, x2, y1, y2))
        side = p - self.box(x1, -1e3, x2, 1e3)
        if not side.is_empty():
            b = side.bbox()
            self.fail("pSD", "pSD beyond x %.3f..%.3f (at x %s..%s)" % (x1, x2, self.um(b.left), self.um(b.right)))
        if not (p & self.box(0, T["ntap_y1"], w * self.dbu, T["ntap_y2"])).is_empty():
            self.fail("pSD", "pSD over the ntap band y %.3f..%.3f" % (T["ntap_y1"], T["ntap_y2"]))
        return p

    # -- ties -----------------------------------------------------------
    def ties(self, w, nw, p, m1):
        T = self.T
        act = self.region(T["L_activ"], 0)
        cont = self.region(T["L_cont"], 0)
        cont.merged_semantics = False
        hw = T["rail_w"] / 2.0
        found = {}
        for name, y1, y2, yc, well in (("ptap", T["ptap_y1"], T["ptap_y2"], T["vss_y"], "p"),
                                       ("ntap", T["ntap_y1"], T["ntap_y2"], T["vdd_y"], "n")):
            band = self.box(0, y1, w * self.dbu, y2)
            rail = self.box(0, yc - hw, w * self.dbu, yc + hw)
            a_in = act & band
            c_in = cont.interacting(band) & rail & a_in
            found[name] = (not a_in.is_empty(), c_in.count())
        if all(not a and n == 0 for a, n in found.values()):
            self.notes.append("NOTE ties: no ptap/ntap Activ or Cont under the rails: cell is tapless "
                              "(a row of it needs celab_tap_1 within the tap reach)")
            return True
        for name, y1, y2, yc, well in (("ptap", T["ptap_y1"], T["ptap_y2"], T["vss_y"], "p"),
                                       ("ntap", T["ntap_y1"], T["ntap_y2"], T["vdd_y"], "n")):
            band = self.box(0, y1, w * self.dbu, y2)
            a, n = found[name]
            if not (band - act).is_empty():
                self.fail("%s tie" % name, "Activ does not cover y %.3f..%.3f over the full width" % (y1, y2))
            if n == 0:
                self.fail("%s tie" % name, "no Cont on the tie Activ under the %s rail" % ("VSS" if well == "p" else "VDD"))
            if well == "p":
                if not (act & band & nw).is_empty():
                    self.fail("ptap tie", "tie Activ inside NWell")
                if not ((act & band) - p).is_empty():
                    self.fail("ptap tie", "tie Activ not covered by pSD (would be an N+ tie in the substrate)")
            else:
                if not ((act & band) - nw).is_empty():
                    self.fail("ntap tie", "tie Activ outside NWell")
                if not (act & band & p).is_empty():
                    self.fail("ntap tie", "tie Activ under pSD (would be a P+ tie in the NWell)")
        return False

    # -- pins -----------------------------------------------------------
    def pins(self, bnd):
        T = self.T
        L = T["L_metal1"]
        pin = self.region(L, T["pin_dtype"])
        pin_shapes = db.Region()
        li = self.ly.find_layer(L, T["pin_dtype"])
        if li is not None:
            pin_shapes = db.Region(self.cell.begin_shapes_rec(li))
            pin_shapes.merged_semantics = False
        texts = []
        lt = self.ly.find_layer(L, T["label_dtype"])
        if lt is not None:
            it = self.cell.begin_shapes_rec(lt)
            while not it.at_end():
                s = it.shape()
                if s.is_text():
                    t = s.text.transformed(it.trans())
                    texts.append((t.string, t.x, t.y))
                it.next()
        # the cell's area: the boundary plus the rail halves that lie past its
        # bottom and top edges (rails are centred on the edges)
        hw = T["rail_w"] / 2.0
        area = db.Box(bnd.left, self.u(T["vss_y"] - hw), bnd.right, self.u(T["vdd_y"] + hw))
        bb = db.Region(area)
        out = pin - bb
        if not out.is_empty():
            b = out.bbox()
            self.fail("pins", "8/%d pin shape outside the boundary at x %s..%s y %s..%s"
                      % (T["pin_dtype"], self.um(b.left), self.um(b.right), self.um(b.bottom), self.um(b.top)))
        names = {}
        for s, x, y in texts:
            pt = db.Box(x - 1, y - 1, x + 1, y + 1)
            if not area.contains(db.Point(x, y)):
                self.fail("pins", "label %s at (%s, %s) outside the boundary" % (s, self.um(x), self.um(y)))
            if pin.interacting(db.Region(pt)).is_empty():
                self.fail("pins", "label %s at (%s, %s) is not on an 8/%d pin shape" % (s, self.um(x), self.um(y), T["pin_dtype"]))
            names.setdefault(s, []).append((x, y))
        for poly in pin_shapes.each():
            r = db.Region(poly)
            if not any(r.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count() for _, x, y in texts):
                b = poly.bbox()
                self.fail("pins", "8/%d pin shape at x %s..%s y %s..%s carries no 8/%d label"
                          % (T["pin_dtype"], self.um(b.left), self.um(b.right), self.um(b.bottom), self.um(b.top), T["label_dtype"]))
        for n, yc in (("VDD", T["vdd_y"]), ("VSS", T["vss_y"])):
            if n not in names:
                self.fail("pins", "no %s label" % n)
                continue
            lo, hi = self.u(yc - hw), self.u(yc + hw)
            if not any(lo <= y <= hi for _, y in names[n]):
                self.fail("pins", "%s label not on the %s rail (y %.3f..%.3f)" % (n, n, yc - hw, yc + hw))
        return names

    # -- grid -----------------------------------------------------------
    def grid(self):
        g = self.u(self.T["grid"])
        bad = 0
        first = None
        for li in self.ly.layer_indexes():
            it = self.cell.begin_shapes_rec(li)
            while not it.at_end():
                s = it.shape()
                tr = it.trans()
                pts = []
                if s.is_text():
                    t = s.text.transformed(tr)
                    pts = [db.Point(t.x, t.y)]
                elif s.is_box() or s.is_polygon() or s.is_path():
                    pts = list(s.polygon.transformed(tr).each_point_hull())
                for p in pts:
                    if p.x % g or p.y % g:
                        bad += 1
                        if first is None:
                            first = (self.ly.get_info(li), p)
                it.next()
        if bad:
            info, p = first
            self.fail("grid", "%d vertex(es) off the %s um grid, first on %s at (%s, %s)"
                      % (bad, self.T["grid"], info, self.um(p.x), self.um(p.y)))

    # -- ThickGateOx ---------------------------------------------------
    def thkox(self, w):
        T = self.T
        tgo = self.region(T["L_thkox"], 0)
        if T["template"] != "hv":
            if not tgo.is_empty():
                b = tgo.bbox()
                self.fail("ThickGateOx", "ThickGateOx in a 1.2 V template cell at x %s..%s y %s..%s "
                          "(thick-oxide cells are on the 3.3 V template: T(hv_cells))"
                          % (self.um(b.left), self.um(b.right), self.um(b.bottom), self.um(b.top)))
            return
        want = self.box(-T["tgo_x_ext"], T["tgo_y1"], w * self.dbu + T["tgo_x_ext"], T["tgo_y2"])
        if tgo.is_empty() or not (tgo ^ want).is_empty():
            b = tgo.bbox()
            self.fail("ThickGateOx", "ThickGateOx is x %s..%s y %s..%s (%d shape(s)), 3.3 V template x %.3f..%.3f y %.3f..%.3f"
                      % (self.um(b.left), self.um(b.right), self.um(b.bottom), self.um(b.top), tgo.count(),
                         -T["tgo_x_ext"], w * self.dbu + T["tgo_x_ext"], T["tgo_y1"], T["tgo_y2"]))
        out = self.region(T["L_activ"], 0) - tgo
        if not out.is_empty():
            b = out.bbox()
            self.fail("ThickGateOx", "Activ outside ThickGateOx at x %s..%s y %s..%s (a 1.2 V device in a 3.3 V cell)"
                      % (self.um(b.left), self.um(b.right), self.um(b.bottom), self.um(b.top)))

    def has_pmos(self, nw):
        T = self.T
        gates = self.region(T["L_gatpoly"], 0) & self.region(T["L_activ"], 0)
        return not (gates & nw).is_empty()

    def run(self):
        b = self.boundary()
        if b is None:
            return self.report(0, False)
        w = b.width()
        sites = w // self.u(self.T["site_w"]) if w > 0 else 0
        m1 = self.rails(w)
        nw = self.nwell(w)
        p = self.psd(w, nw, self.has_pmos(nw))
        tapless = self.ties(w, nw, p, m1)
        self.thkox(w)
        self.pins(b)
        self.grid()
        return self.report(sites, tapless)

    def report(self, sites, tapless):
        for f in self.fails:
            print(f)
        for n in self.notes:
            print(n)
        ok = not self.fails
        print("TEMPLATE %s %s sites=%d%s" % (self.top, "pass" if ok else "fail", sites, " tapless" if tapless else ""))
        return 0 if ok else 1


def width(gds, top):
    T = celab_tech.for_cell(top)
    ly = db.Layout()
    ly.read(gds)
    c = ly.cell(top)
    li = ly.find_layer(T["boundary_layer"], T["boundary_dtype"])
    if c is None or li is None:
        sys.exit("no %s or no boundary in %s" % (top, gds))
    b = db.Region(c.begin_shapes_rec(li)).bbox()
    sw = int(round(T["site_w"] / ly.dbu))
    if b.width() % sw:
        sys.exit("%s: width %.3f um is off the %s um site grid" % (top, b.width() * ly.dbu, T["site_w"]))
    print(b.width() // sw)
    return 0


def main(argv):
    if len(argv) == 4 and argv[1] == "--width":
        return width(argv[2], argv[3])
    if len(argv) != 3:
        sys.stderr.write(__doc__)
        return 2
    return Check(argv[1], argv[2]).run()


if __name__ == "__main__":
    sys.exit(main(sys.argv))
