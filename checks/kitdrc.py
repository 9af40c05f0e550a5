#!/usr/bin/env python3
"""checks/kitdrc.py -- run the kit's sign-off DRC and read its report; small
GDS assembly helpers shared by abut.py and tap_reach.py (KLayout Python).

The deck is run exactly as bin/celab drc runs it: run_drc.py --no_density
--mp=1 (one process), no rule switched off, no rule option changed.
"""
import glob
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import celab_tech  # noqa: E402
import klayout.db as db  # noqa: E402

ROOT = celab_tech.ROOT


def pdk():
    """the kit folder $PDK_ROOT/<T(pdk)>"""
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set: the kit is needed")
    return os.path.join(os.environ["PDK_ROOT"], celab_tech.load()["pdk"])


def kit_gds():
    """the kit's standard-cell GDS, read in place"""
    return os.path.join(pdk(), "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


def lab_cells():
    """every lab cell in cells/ (sorted)"""
    return sorted(os.path.basename(d) for d in glob.glob(os.path.join(ROOT, "cells", "celab_*"))
                  if os.path.isdir(d))


def incomplete(run_dir):
    """Why a finished run_drc.py run cannot be trusted, or "" when it can.
    run_drc.py runs its rule tables in separate processes and merges their
    reports; a table whose process failed is only logged ("... generated an
    exception") and its markers are missing from the merged report. So no
    process may have failed, and every rule table the run started (named in
    run.log, or by its own KLayout log <layout>_<top>_<table>.log: with --mp
    the tables log only there) must have logged its end ("completed in", or
    run.log's "Completed running <table> checks.")."""
    if not os.path.exists(os.path.join(run_dir, "run.log")):
        return "no run.log"
    with open(os.path.join(run_dir, "run.log"), errors="replace") as f:
        log = f.read()
    for bad in ("generated an exception", "Traceback", "Skipping"):
        if bad in log:
            return "run.log says %r" % bad
    done_in_log = set(t.lower() for t in re.findall(r"Completed running (\S+) checks", log))
    logs = {}
    for p in glob.glob(os.path.join(run_dir, "*.log")):
        b = os.path.basename(p)
        if b != "run.log" and not b.startswith("drc_run_"):
            logs[b] = p
    tables = re.findall(r"Running IHP-SG13G2 (\S+) checks", log)
    if not tables and not logs:
        return "run.log names no rule table and no table log was written"
    for t in tables:
        if not any(b.endswith("_%s.log" % t) for b in logs) and t.lower() not in done_in_log:
            return "rule table %s wrote no log" % t
    for b, p in sorted(logs.items()):
        with open(p, errors="replace") as f:
            ok = "completed in" in f.read()
        if not ok and not any(b.endswith("_%s.log" % t) and t.lower() in done_in_log for t in tables):
            return "rule table log %s has no end" % b
    return ""


def run_drc(gds, top, run_dir):
    """Kit DRC on one layout. Result: (count, {rule: count}, lyrdb path).
    A run that did not complete (incomplete()) is run once more; a second
    incomplete run is an error (its report would miss markers)."""
    deck = os.path.join(pdk(), "libs.tech", "klayout", "tech", "drc", "run_drc.py")
    py = os.environ.get("PYTHON_EXE", sys.executable)
    for attempt in (1, 2):
        shutil.rmtree(run_dir, ignore_errors=True)
        os.makedirs(run_dir)
        with open(os.path.join(run_dir, "run.log"), "w") as log:
            # one process (--mp=1): without it run_drc.py starts os.cpu_count()
            # workers, and with 2 (a 2-core machine) a 61-layout batch took
            # 116 s CPU against 66 to 75 s in one process, same 35 markers
            # (measured); the deck and its rules are unchanged
            subprocess.run([py, deck, "--path=" + gds, "--topcell=" + top, "--no_density",
                            "--mp=1", "--run_dir=" + run_dir], stdout=log, stderr=subprocess.STDOUT)
        why = incomplete(run_dir)
        if not why:
            break
        if attempt == 2:
            raise RuntimeError("DRC run on %s incomplete twice: %s (see %s)" % (gds, why, run_dir))
        sys.stderr.write("DRC run on %s incomplete (%s): running it again\n" % (gds, why))
    dbs = glob.glob(os.path.join(run_dir, "*.lyrdb"))
    if not dbs:
        raise RuntimeError("DRC did not run on %s (see %s/run.log)" % (gds, run_dir))
    rules = {}
    for item in ET.parse(dbs[0]).getroot().iter("item"):
        cat = (item.findtext("category") or "?").strip().strip("'")
        rules[cat] = rules.get(cat, 0) + 1
    return sum(rules.values()), rules, dbs[0]


def run_many(jobs, workers=4):
    """jobs: list of (gds, top, run_dir); runs them in parallel.
    Result: list of run_drc results in the same order."""
    with ThreadPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(lambda j: run_drc(*j), jobs))


def copy_cell(dst, src_layout, name):
    """Copy cell <name> (with its hierarchy) from src_layout into layout dst.
    Result: the new cell in dst (reused if already there)."""
    if dst.has_cell(name):
        return dst.cell(name)
    c = dst.create_cell(name)
    c.copy_tree(src_layout.cell(name))
    return c


def read(path):
    ly = db.Layout()
    ly.read(path)
    return ly


def width_dbu(layout, cell):
    """cell width from its 189/4 boundary, in dbu"""
    T = celab_tech.load()
    li = layout.find_layer(T["boundary_layer"], T["boundary_dtype"])
    return db.Region(cell.begin_shapes_rec(li)).bbox().width()


def summary(rules):
    return ",".join("%s:%d" % (k, v) for k, v in sorted(rules.items()))


if __name__ == "__main__":
    # kitdrc.py incomplete RUN_DIR: prints why a run_drc.py run cannot be
    # trusted and exits 1, or exits 0 quietly (for the Tcl callers)
    if len(sys.argv) != 3 or sys.argv[1] != "incomplete":
        sys.exit("usage: kitdrc.py incomplete RUN_DIR")
    why = incomplete(sys.argv[2])
    if why:
        print(why)
    sys.exit(1 if why else 0)
