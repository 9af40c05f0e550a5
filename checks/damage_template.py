#!/usr/bin/env python3
"""checks/damage_template.py -- damaged copies of a lab cell for the template check.

Usage (KLayout Python, $PYTHON_EXE):
    damage_template.py <kind> <in.gds> <top> <out.gds>

kinds (every size from tech/celab.tcl; "d" = T(damage_step), 0.1 um):
  rail_narrow   VDD rail d narrower: Metal1 (8/0 and 8/2) removed over the full
                width in the band vdd_y + rail_w/2 - d .. vdd_y + rail_w/2
  notie         the ptap tie Cont under the VSS rail removed (Cont in the ptap band)
  width_offgrid the 189/4 boundary widened by site_w / 2 (off the site grid)
  nwell_moved   NWell bottom edge moved up by d (y1 = nwell_y1 + d)
  psd_strip     the pSD tie strip removed (pSD in psd_tie_y1..psd_tie_y2)
  vertex_offgrid one Metal1 rail corner moved by one database unit (off T(grid))
  pin_outside   an 8/2 pin shape with an 8/25 label placed left of the boundary
  no_vdd_label  the VDD 8/25 text removed
  thkox         3.3 V cell: ThickGateOx cut back by d at its right edge;
                1.2 V cell: a ThickGateOx box added over the cell (44/0)
Prints "DAMAGE <kind> <top>: <what>" and exits 0.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import celab_tech  # noqa: E402
import klayout.db as db  # noqa: E402

KINDS = ["rail_narrow", "notie", "width_offgrid", "nwell_moved", "psd_strip",
         "vertex_offgrid", "pin_outside", "no_vdd_label", "thkox"]


def main(argv):
    if len(argv) != 5 or argv[1] not in KINDS:
        sys.exit(__doc__)
    kind, src, top, out = argv[1:]
    T = celab_tech.for_cell(top)     # the 3.3 V template for a cell of T(hv_cells)
    ly = db.Layout()
    ly.read(src)
    c = ly.cell(top)
    c.flatten(True)
    u = lambda v: int(round(v / ly.dbu))  # noqa: E731
    d = T["damage_step"]
    L = lambda l, t=0: ly.layer(l, t)  # noqa: E731
    bnd = db.Region(c.shapes(L(T["boundary_layer"], T["boundary_dtype"]))).bbox()
    w = bnd.width()
    hw = T["rail_w"] / 2.0

    def cut(layer, box):
        r = db.Region(c.shapes(layer)) - db.Region(box)
        c.shapes(layer).clear()
        c.shapes(layer).insert(r)

    if kind == "rail_narrow":
        band = db.Box(-u(1), u(T["vdd_y"] + hw - d), w + u(1), u(T["vdd_y"] + hw))
        cut(L(T["L_metal1"]), band)
        cut(L(T["L_metal1"], T["pin_dtype"]), band)
        what = "Metal1 removed y %.3f..%.3f (VDD rail %.3f wide)" % (T["vdd_y"] + hw - d, T["vdd_y"] + hw, T["rail_w"] - d)
    elif kind == "notie":
        li = L(T["L_cont"])
        band = db.Region(db.Box(0, u(T["ptap_y1"]), w, u(T["ptap_y2"])))
        r = db.Region(c.shapes(li))
        r.merged_semantics = False
        n = r.interacting(band).count()
        c.shapes(li).clear()
        c.shapes(li).insert(r.not_interacting(band))
        what = "%d ptap Cont removed" % n
    elif kind == "width_offgrid":
        li = L(T["boundary_layer"], T["boundary_dtype"])
        c.shapes(li).clear()
        c.shapes(li).insert(db.Box(0, 0, w + u(T["site_w"] / 2.0), bnd.height()))
        what = "boundary width %.3f" % ((w + u(T["site_w"] / 2.0)) * ly.dbu)
    elif kind == "nwell_moved":
        cut(L(T["L_nwell"]), db.Box(-u(5), u(T["nwell_y1"]), w + u(5), u(T["nwell_y1"] + d)))
        what = "NWell bottom at %.3f" % (T["nwell_y1"] + d)
    elif kind == "psd_strip":
        cut(L(T["L_psd"]), db.Box(-u(5), u(T["psd_tie_y1"]), w + u(5), u(T["psd_tie_y2"])))
        what = "pSD removed y %.3f..%.3f" % (T["psd_tie_y1"], T["psd_tie_y2"])
    elif kind == "vertex_offgrid":
        li = L(T["L_metal1"])
        c.shapes(li).insert(db.Box(0, u(T["vss_y"] - hw), u(T["site_w"] / 2.0) + 1, u(T["vss_y"] + hw) - 1))
        what = "Metal1 box with a corner 1 dbu off grid"
    elif kind == "pin_outside":
        x1 = -u(T["site_w"])
        box = db.Box(x1, u(T["pin_y1"]), x1 + u(T["m1_wire"] * 2), u(T["pin_y2"]))
        c.shapes(L(T["L_metal1"])).insert(box)
        c.shapes(L(T["L_metal1"], T["pin_dtype"])).insert(box)
        c.shapes(L(T["L_metal1"], T["label_dtype"])).insert(db.Text("ZOUT", db.Trans(box.center().x, box.center().y)))
        what = "pin ZOUT at x %.3f" % (x1 * ly.dbu)
    elif kind == "no_vdd_label":
        li = L(T["L_metal1"], T["label_dtype"])
        gone = [s for s in c.shapes(li).each() if s.is_text() and s.text.string == "VDD"]
        for s in gone:
            c.shapes(li).erase(s)
        what = "%d VDD text(s) removed" % len(gone)
    elif kind == "thkox":
        li = L(T["L_thkox"])
        if T["template"] == "hv":
            x2 = w + u(T["tgo_x_ext"])
            cut(li, db.Box(x2 - u(d), u(T["tgo_y1"]) - u(1), x2 + u(1), u(T["tgo_y2"]) + u(1)))
            what = "ThickGateOx right edge at %.3f" % ((x2 - u(d)) * ly.dbu)
        else:
            c.shapes(li).insert(db.Box(0, 0, w, bnd.height()))
            what = "ThickGateOx added over the 1.2 V cell"
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    ly.write(out)
    print("DAMAGE %s %s: %s" % (kind, top, what))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
