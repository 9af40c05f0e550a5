#!/usr/bin/env python3
"""checks/png.py -- picture of a layout cell with the kit's layer colours.

Usage:
    png.py <gds> <top> <out.png> [width_px]
        (any Python) runs itself in `klayout -zz`, the headless KLayout
    klayout -zz -r png.py -rd gds=<gds> -rd top=<top> -rd out=<out.png> [-rd px=<w>]
        (what the first form does)
The kit's layer properties (libs.tech/klayout/tech/sg13g2.lyp) are read in
place; the view is the top cell's full hierarchy, zoomed to fit, on white.
"""
import os
import subprocess
import sys

LYP = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def draw(gds, top, out, px=800):
    import pya  # available inside klayout
    lv = pya.LayoutView()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    lv.set_config("text-visible", "true")
    lv.set_config("default-text-size", "0.2")
    idx = lv.load_layout(gds, True)
    cv = lv.cellview(idx)
    cv.cell = cv.layout().cell(top)
    if os.path.exists(LYP):
        lv.load_layer_props(LYP)
    lv.max_hier()
    lv.zoom_fit()
    b = cv.cell.dbbox()
    h = max(1, int(px * b.height() / max(b.width(), 1e-9)))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    lv.save_image(out, px, h)


if __name__ == "__main__":
    g = globals()
    if "gds" in g and "top" in g and "out" in g:        # run by klayout -rd ...
        draw(gds, top, out, int(g.get("px", 800)))      # noqa: F821
    else:
        if len(sys.argv) < 4:
            sys.exit(__doc__)
        a = sys.argv
        cmd = ["klayout", "-zz", "-r", os.path.abspath(__file__), "-rd", "gds=" + os.path.abspath(a[1]),
               "-rd", "top=" + a[2], "-rd", "out=" + os.path.abspath(a[3])]
        if len(a) > 4:
            cmd += ["-rd", "px=" + a[4]]
        sys.exit(subprocess.run(cmd).returncode)
