#!/usr/bin/env python3
"""checks/png.py -- picture of a layout cell with the kit's layer colours.

Usage:
    png.py <gds> <top> <out.png> [width_px] [-markers FILE]
        (any Python) runs itself in `klayout -zz`, the headless KLayout
    klayout -zz -r png.py -rd gds=<gds> -rd top=<top> -rd out=<out.png> [-rd px=<w>] [-rd markers=FILE]
        (what the first form does)
The kit's layer properties (libs.tech/klayout/tech/sg13g2.lyp) are read in
place; the view is the top cell's full hierarchy, zoomed to fit, on white,
with the pin labels (Metal1 text) drawn large, a legend (a swatch and the
kit's name of every layer the cell uses) right of the cell, and each DRC
marker of FILE (lines "rule cell x y", microns) as a red box with its rule.
The layout file is not changed: legend and markers are added in memory.
"""
import os
import subprocess
import sys

LYP = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


LEGEND = (1000, 0)     # in-memory layer of the legend text (not a kit layer)
MARK = (1001, 0)       # in-memory layer of the DRC markers (not a kit layer)


def overlay(ly, top, lv, markers):
    """legend and markers into the in-memory layout; result: the box to show"""
    import pya
    dbu = ly.dbu
    b = top.dbbox()
    names = {}
    it = lv.begin_layers()
    while not it.at_end():
        n = it.current()
        names[(n.source_layer, n.source_datatype)] = n.name or n.source
        it.next()
    used = [(ly.get_info(li).layer, ly.get_info(li).datatype) for li in ly.layer_indexes()
            if not top.bbox_per_layer(li).empty()]
    lt = ly.layer(*LEGEND)
    x0, y, width = b.right + 0.6, b.top, 0.0
    for ld in sorted(used):
        y -= 0.32
        top.shapes(ly.layer(*ld)).insert(pya.DBox(x0, y, x0 + 0.4, y + 0.22))
        label = "%s %d/%d" % (names.get(ld, "?"), ld[0], ld[1])
        top.shapes(lt).insert(pya.DText(label, x0 + 0.5, y + 0.02))
        width = max(width, 0.5 + 0.1 * len(label))
    view = pya.DBox(b.left, min(b.bottom, y), x0 + width, b.top)
    lm = ly.layer(*MARK)
    for rule, cell, x, y in markers:
        top.shapes(lm).insert(pya.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
        top.shapes(lm).insert(pya.DText(rule, x + 0.25, y + 0.25))
    for ld, color in ((LEGEND, 0x000000), (MARK, 0xff0000)):
        p = pya.LayerPropertiesNode()
        p.source = "%d/%d@1" % ld
        p.frame_color = color
        p.fill_color = color
        p.dither_pattern = 1
        p.width = 3
        lv.insert_layer(lv.end_layers(), p)
    del dbu
    return view


def draw(gds, top, out, px=800, markers_file=""):
    import pya  # available inside klayout
    lv = pya.LayoutView()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    lv.set_config("text-visible", "true")
    lv.set_config("default-text-size", "0.12")
    lv.set_config("text-color", "#000000")
    lv.set_config("apply-text-trans", "false")
    idx = lv.load_layout(gds, True)
    cv = lv.cellview(idx)
    cv.cell = cv.layout().cell(top)
    if os.path.exists(LYP):
        lv.load_layer_props(LYP)
    markers = []
    if markers_file and os.path.exists(markers_file):
        for ln in open(markers_file):
            p = ln.split()
            if len(p) >= 4:
                markers.append((p[0], p[1], float(p[2]), float(p[3])))
    b = overlay(cv.layout(), cv.cell, lv, markers).enlarged(0.2, 0.2)
    lv.max_hier()
    lv.zoom_box(b)
    h = max(1, int(px * b.height() / max(b.width(), 1e-9)))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    lv.save_image(out, px, h)


if __name__ == "__main__":
    g = globals()
    if "gds" in g and "top" in g and "out" in g:        # run by klayout -rd ...
        draw(gds, top, out, int(g.get("px", 800)), g.get("markers", ""))      # noqa: F821
    else:
        a = list(sys.argv)
        mk = ""
        if "-markers" in a:
            i = a.index("-markers")
            mk = a[i + 1]
            del a[i:i + 2]
        if len(a) < 4:
            sys.exit(__doc__)
        cmd = ["klayout", "-zz", "-r", os.path.abspath(__file__), "-rd", "gds=" + os.path.abspath(a[1]),
               "-rd", "top=" + a[2], "-rd", "out=" + os.path.abspath(a[3])]
        if len(a) > 4:
            cmd += ["-rd", "px=" + a[4]]
        if mk:
            cmd += ["-rd", "markers=" + os.path.abspath(mk)]
        sys.exit(subprocess.run(cmd).returncode)
