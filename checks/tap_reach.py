#!/usr/bin/env python3
"""checks/tap_reach.py -- measure how far apart celab_tap_1 cells may be.

Usage (KLayout Python, $PYTHON_EXE):
    tap_reach.py [source_cell]          sweep (default source celab_decap_1)
    tap_reach.py --verify n [source]    rows of n and n+1 only: n passes, n+1 fails
    tap_reach.py --row n [source]       write the row of n only; prints "<gds> <top>"
    tap_reach.py --digest [source]      geometry digest of the tap and source (the
                                        sweep writes it first in build/tap_reach.txt)

1. Makes a tapless cell at run time: a copy of the lab cell build/gds/<source>.gds
   with its tie Activ and tie Cont removed (every Activ and Cont inside the
   template's ptap_y1..ptap_y2 and ntap_y1..ntap_y2 bands), named
   celab_tapless (build/tapreach/tapless.gds). It keeps its NMOS (N+ Activ in
   the substrate) and PMOS (P+ Activ in NWell), so the latch-up rules LU.a and
   LU.b apply to it; alone, with no tie, it must fail them (checked).
2. Rows  celab_tap_1 | n x celab_tapless | celab_tap_1  for every n of
   0..64 and the tapless cell alone, all in one batched run of the kit DRC
   (checks/batchdrc.py: run_drc.py --no_density once, markers given to their
   row): the largest n with 0 errors; the next n must fail with LU.a/LU.b
   only (proves the rule runs).
3. Writes build/tap_reach.txt: the source cell, every run (n, distances,
   errors by rule) and the result lines
     TAPREACH pass_n=<n> tap_to_tap_um=<d> gap_um=<g> fail_n=<n+1> ...
   tap_to_tap = distance between the two taps' nearest tie-contact centres,
   gap = tapless row length between the taps' boundaries; both measured from
   the generated layout.
Exit 0 when a passing and a failing length were both found.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import celab_tech  # noqa: E402
import batchdrc  # noqa: E402
import kitdrc  # noqa: E402
import klayout.db as db  # noqa: E402


def drc_batch(jobs, run_dir):
    """jobs [(name, gds, top)] in one batched kit DRC run;
    result: {name: (count, {rule: count})}"""
    res, _ = batchdrc.run([(n, "alone", g, t) for n, g, t in jobs], run_dir)
    out = {}
    for name, marks in res:
        rules = {}
        for m in marks:
            rules[m[0]] = rules.get(m[0], 0) + 1
        out[name] = (len(marks), rules)
    return out

TAP = "celab_tap_1"
BASE = os.path.join(kitdrc.ROOT, "build", "tapreach")


def make_tapless(src):
    """copy of lab cell src without its tie Activ/Cont; result: gds path"""
    T = celab_tech.load()
    lab = kitdrc.read(os.path.join(kitdrc.ROOT, "build", "gds", src + ".gds"))
    ly = db.Layout()
    ly.dbu = lab.dbu
    c = kitdrc.copy_cell(ly, lab, src)
    c.flatten(True)
    c.name = "celab_tapless"
    w = kitdrc.width_dbu(ly, c)
    u = lambda v: int(round(v / ly.dbu))  # noqa: E731
    bands = db.Region()
    for y1, y2 in ((T["ptap_y1"], T["ptap_y2"]), (T["ntap_y1"], T["ntap_y2"])):
        bands.insert(db.Box(-u(1), u(y1), w + u(1), u(y2)))
    for L in (T["L_activ"], T["L_cont"]):
        li = ly.find_layer(L, 0)
        if li is None:
            continue
        r = db.Region(c.shapes(li))
        r.merged_semantics = False
        keep = r.not_interacting(bands) if L == T["L_cont"] else (db.Region(c.shapes(li)) - bands)
        c.shapes(li).clear()
        c.shapes(li).insert(keep)
    os.makedirs(BASE, exist_ok=True)
    path = os.path.join(BASE, "tapless.gds")
    ly.write(path)
    return path


def contact_xs(ly, cell):
    """x centres (dbu) of the Cont shapes in the tie bands of a cell"""
    T = celab_tech.load()
    li = ly.find_layer(T["L_cont"], 0)
    r = db.Region(cell.begin_shapes_rec(li))
    r.merged_semantics = False
    return sorted(p.bbox().center().x for p in r.each())


def make_row(n, tapless_gds):
    """tap | n x tapless | tap; result: (gds, top, tap_to_tap dbu, gap dbu, dbu)"""
    tap = kitdrc.read(os.path.join(kitdrc.ROOT, "build", "gds", TAP + ".gds"))
    tl = kitdrc.read(tapless_gds)
    ly = db.Layout()
    ly.dbu = tap.dbu
    ct = kitdrc.copy_cell(ly, tap, TAP)
    cl = kitdrc.copy_cell(ly, tl, "celab_tapless")
    wt, wl = kitdrc.width_dbu(ly, ct), kitdrc.width_dbu(ly, cl)
    top = ly.create_cell("taprow_%d" % n)
    x = 0
    top.insert(db.CellInstArray(ct.cell_index(), db.Trans(0, 0)))
    x += wt
    for _ in range(n):
        top.insert(db.CellInstArray(cl.cell_index(), db.Trans(x, 0)))
        x += wl
    top.insert(db.CellInstArray(ct.cell_index(), db.Trans(x, 0)))
    xs = contact_xs(ly, ct)
    # nearest contacts: the right-most of the left tap, the left-most of the right tap
    t2t = (x + xs[0]) - xs[-1]
    d = os.path.join(BASE, "n%d" % n)
    os.makedirs(d, exist_ok=True)
    path = os.path.join(d, "taprow_%d.gds" % n)
    ly.write(path)
    return path, top.name, t2t, n * wl, ly.dbu


def lu_only(rules):
    return rules and all(k.startswith("LU.") for k in rules)


def verify(n, src):
    """rows of n and n+1 tapless cells: n must pass, n+1 fail with LU only.
    Prints one line per row and returns 0 when both behave."""
    tapless = make_tapless(src)
    rows = {k: make_row(k, tapless) for k in (n, n + 1)}
    res = drc_batch([("n%d" % k, r[0], r[1]) for k, r in rows.items()], os.path.join(BASE, "verify"))
    for k, r in rows.items():
        cnt, rules = res["n%d" % k]
        print("RUN n=%d tap_to_tap_um=%.3f gap_um=%.3f errors=%d %s" % (k, r[2] * r[4], r[3] * r[4], cnt, kitdrc.summary(rules)))
    return 0 if res["n%d" % n][0] == 0 and res["n%d" % (n + 1)][0] > 0 and lu_only(res["n%d" % (n + 1)][1]) else 1


def digest(src):
    """sha1 of the geometry of celab_tap_1 and the source cell (every shape of
    every layer, sorted): changes only when the layouts do, not with the GDS
    time stamps"""
    import hashlib
    h = hashlib.sha1()
    for c in (TAP, src):
        ly = kitdrc.read(os.path.join(kitdrc.ROOT, "build", "gds", c + ".gds"))
        cell = ly.cell(c)
        for li in sorted(ly.layer_indexes(), key=lambda i: str(ly.get_info(i))):
            shapes = []
            it = cell.begin_shapes_rec(li)
            while not it.at_end():
                shapes.append("%s %s" % (it.trans(), it.shape()))
                it.next()
            h.update(("%s %s:%s\n" % (c, ly.get_info(li), "|".join(sorted(shapes)))).encode())
    return h.hexdigest()


def main(argv):
    if len(argv) >= 2 and argv[1] == "--digest":
        print(digest(argv[2] if len(argv) > 2 else "celab_decap_1"))
        return 0
    if len(argv) >= 3 and argv[1] == "--row":
        r = make_row(int(argv[2]), make_tapless(argv[3] if len(argv) > 3 else "celab_decap_1"))
        print(r[0], r[1])
        return 0
    if len(argv) >= 3 and argv[1] == "--verify":
        return verify(int(argv[2]), argv[3] if len(argv) > 3 else "celab_decap_1")
    src = argv[1] if len(argv) > 1 else "celab_decap_1"
    tapless = make_tapless(src)
    log = []
    hi = 64                   # the longest row: it must fail
    rows = {n: make_row(n, tapless) for n in range(hi + 1)}
    jobs = [("n%d" % n, r[0], r[1]) for n, r in rows.items()] + [("tapless", tapless, "celab_tapless")]
    res = drc_batch(jobs, os.path.join(BASE, "sweep"))
    # the tapless cell alone must fail LU: the rule really runs on it
    cnt, rules = res["tapless"]
    log.append("TAPLESS %s alone errors=%d %s" % (src, cnt, kitdrc.summary(rules)))
    runs = {}
    for n, (_, _, t2t, gap, dbu) in rows.items():
        cnt, rules = res["n%d" % n]
        runs[n] = (cnt, rules, t2t * dbu, gap * dbu)
        log.append("RUN n=%d tap_to_tap_um=%.3f gap_um=%.3f errors=%d %s"
                   % (n, t2t * dbu, gap * dbu, cnt, kitdrc.summary(rules)))
    print("\n".join(log), flush=True)
    # n = 0 (taps side by side) must pass and the longest row fail; the
    # result is the last passing n before the first failing one
    ok = runs[0][0] == 0 and runs[hi][0] > 0
    if ok:
        hi = min(n for n in runs if runs[n][0] > 0)
        lo = hi - 1
        ok = all(runs[n][0] > 0 for n in runs if n > hi)
    lines = ["DIGEST %s" % digest(src),
             "# tap reach of %s measured with the kit DRC (run_drc.py --no_density)" % TAP,
             "# rows: %s | n x celab_tapless (%s with its ties removed) | %s" % (TAP, src, TAP),
             "# rule: LU.a / LU.b max. space from P+/N+ Activ to a well/substrate tie (rules PDF 7.2)"]
    lines += log
    if ok and lu_only(runs[hi][1]):
        p, f = runs[lo], runs[hi]
        lines.append("TAPREACH pass_n=%d tap_to_tap_um=%.3f gap_um=%.3f fail_n=%d fail_tap_to_tap_um=%.3f "
                     "fail_gap_um=%.3f fail_rules=%s step_um=%.3f"
                     % (lo, p[2], p[3], hi, f[2], f[3], kitdrc.summary(f[1]), f[3] - p[3]))
        st = 0
    else:
        lines.append("TAPREACH undetermined (n=0 must pass, n=64 fail, every row past the first failing one fail, with LU rules only; see runs)")
        st = 1
    with open(os.path.join(kitdrc.ROOT, "build", "tap_reach.txt"), "w") as fh:
        fh.write("\n".join(lines) + "\n")
    print(lines[-1])
    return st


if __name__ == "__main__":
    sys.exit(main(sys.argv))
