#!/usr/bin/env python3
"""checks/batchdrc.py -- one kit DRC run for many cells (KLayout Python).

Usage ($PYTHON_EXE):
    batchdrc.py [--single] JOBS RUN_DIR
                                    JOBS: one job a line, "name kind gds top"
                                    kind: alone (the cell as it is) or
                                          abut  (the cell's abutment array with kit
                                                 cells, as checks/abut.py builds it)
Writes RUN_DIR/batch.gds (top cell celab_batch), runs the kit's run_drc.py on
it once, exactly as a single run (--no_density, no rule switched off, no
option changed), and writes RUN_DIR/result.txt:
    JOB <name> <errors> <rule:count,...>
    MARKER <name> <rule> <cell> <x> <y> <rule text from the deck>
(x, y: lower left of the marker in microns, in the coordinates of <cell>, the
job's own cell name, as a separate run of that cell reports them).
--single runs every job on its own instead (an alone job on its GDS as it is,
an abut job on its array alone), the jobs one a core, and writes the same
result: the reference the batch is tested against (tests/batch.test).

Each job sits in its own slot of a grid whose pitch leaves at least
T(batch_gap) between any two jobs' layouts: more than the largest distance any
rule of the deck measures between two shapes (tech/celab.tcl says which), so
no rule reaches from one job to another. Every cell of a job is copied under
a job prefix (jobs never share a cell), except the kit cells an abut job adds,
which all abut jobs share as the kit's own cells. A marker is given to its job
by the cell it is reported in; a marker in a shared kit cell to every job
that holds that cell (a separate run of each would report it too); a marker
in the top cell by the slot its location falls in. Deep mode may report a
marker in a variant "<cell>:<variant>" of a cell: it goes with <cell>. A
marker that no job can be given fails the whole run (never dropped).
"""
import os
import re
import sys
import xml.etree.ElementTree as ET

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import abut  # noqa: E402
import celab_tech  # noqa: E402
import kitdrc  # noqa: E402
import klayout.db as db  # noqa: E402

TOP = "celab_batch"


def read_jobs(path):
    """jobs file -> [(name, kind, gds, top)]"""
    jobs = []
    with open(path) as f:
        for ln in f:
            p = ln.split()
            if not p or p[0].startswith("#"):
                continue
            if len(p) != 4 or p[1] not in ("alone", "abut"):
                raise SystemExit("bad job line: %r (want: name alone|abut gds top)" % ln)
            jobs.append(tuple(p))
    names = [j[0] for j in jobs]
    if len(set(names)) != len(names):
        raise SystemExit("job names repeat")
    return jobs


def copy_prefixed(dst, src, top, prefix, owner, k):
    """copy cell <top> of layout src with its hierarchy into dst, every cell
    renamed prefix+name; owner[new name] = (job index, old name).
    Result: the new top cell."""
    before = set(c.cell_index() for c in dst.each_cell())
    nt = dst.create_cell(prefix + top.name)
    nt.copy_tree(top)
    owner[nt.name] = (k, top.name)
    for c in list(dst.each_cell()):
        if c.cell_index() in before or c.cell_index() == nt.cell_index():
            continue
        orig = c.name.split("$")[0]
        c.name = prefix + orig
        owner[c.name] = (k, orig)
    return nt


def assemble(jobs, path):
    """write the batch layout; result: (owner, kit_users, slots)
    owner: cell name -> (job index, original name); kit_users: kit cell ->
    [job index]; slots: [db.DBox of each job's slot, in microns]"""
    T = celab_tech.load()
    ly = db.Layout()
    kit = None
    top = ly.create_cell(TOP)
    owner, kit_users, placed = {}, {}, []
    for k, (name, kind, gds, cell) in enumerate(jobs):
        src = kitdrc.read(gds)
        if ly.dbu != src.dbu and k == 0:
            ly.dbu = src.dbu
        if not src.has_cell(cell):
            raise SystemExit("job %s: no cell %s in %s" % (name, cell, gds))
        jc = copy_prefixed(ly, src, src.cell(cell), "b%d_" % k, owner, k)
        if kind == "abut":
            kits = abut.kit_for(cell)     # none for a 3.3 V cell: its array is itself only
            if kit is None and kits:
                kit = kitdrc.read(kitdrc.kit_gds())
            arr = ly.create_cell("b%d_abut_%s" % (k, cell))
            owner[arr.name] = (k, "abut_" + cell)
            kc = {n: kitdrc.copy_cell(ly, kit, n) for n in kits}
            for n in kits:
                kit_users.setdefault(n, []).append(k)
            abut.fill(ly, arr, jc, kc, cell)
            jc = arr
        placed.append(jc)
    # grid: square-ish, pitch = largest job extent + the gap
    gap = int(round(T["batch_gap"] / ly.dbu))
    boxes = [c.bbox() for c in placed]
    pw = max(b.width() for b in boxes) + gap
    ph = max(b.height() for b in boxes) + gap
    ncol = max(1, int(len(placed) ** 0.5 + 0.999))
    slots = []
    for k, (c, b) in enumerate(zip(placed, boxes)):
        x, y = (k % ncol) * pw, (k // ncol) * ph
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x - b.left, y - b.bottom)))
        slots.append(db.Box(x - gap // 2, y - gap // 2, x + pw - gap // 2, y + ph - gap // 2).to_dtype(ly.dbu))
    ly.write(path)
    return owner, kit_users, slots


_NUM = re.compile(r"-?\d+(?:\.\d+)?(?:[eE]-?\d+)?")


def items(lyrdb):
    """report database -> ([(rule, cell, x, y)], {rule: text})"""
    root = ET.parse(lyrdb).getroot()
    text = {}
    for c in root.iter("category"):
        n = c.findtext("name")
        if n:
            text[n.strip().strip("'")] = (c.findtext("description") or "").strip().strip("'")
    out = []
    for it in root.iter("item"):
        rule = (it.findtext("category") or "?").strip().strip("'")
        cell = (it.findtext("cell") or "").strip()
        nums = [float(v) for v in _NUM.findall(" ".join(v.text or "" for v in it.iter("value")))]
        xs, ys = nums[0::2], nums[1::2]
        out.append((rule, cell, min(xs) if xs else 0.0, min(ys) if ys else 0.0))
    return out, text


def attribute(marks, owner, kit_users, slots, njobs):
    """markers -> per job [(rule, cell, x, y)]; raises when one has no job"""
    per = [[] for _ in range(njobs)]
    for rule, cell, x, y in marks:
        # deep mode reports a marker in a variant of a cell as "<cell>:<variant>"
        cell = cell.split(":")[0]
        if cell in owner:
            k, orig = owner[cell]
            per[k].append((rule, orig, x, y))
        elif cell in kit_users:
            for k in kit_users[cell]:
                per[k].append((rule, cell, x, y))
        elif cell == TOP:
            hit = [k for k, s in enumerate(slots) if s.contains(db.DPoint(x, y))]
            if len(hit) != 1:
                raise RuntimeError("DRC marker %s at %.3f,%.3f in cell %s belongs to no job" % (rule, x, y, cell))
            per[hit[0]].append((rule, cell, x, y))
        else:
            raise RuntimeError("DRC marker %s in cell %s that no job holds" % (rule, cell))
    return per


def run(jobs, run_dir):
    """batch DRC; result: [(name, [(rule, cell, x, y)])], {rule: text}"""
    os.makedirs(run_dir, exist_ok=True)
    gds = os.path.join(run_dir, "batch.gds")
    owner, kit_users, slots = assemble(jobs, gds)
    _, _, lyrdb = kitdrc.run_drc(gds, TOP, os.path.join(run_dir, "drc"))
    marks, text = items(lyrdb)
    per = attribute(marks, owner, kit_users, slots, len(jobs))
    return [(j[0], m) for j, m in zip(jobs, per)], text


def single(job, run_dir):
    """one job in its own kit DRC run; result: ([(rule, cell, x, y)], {rule: text})"""
    name, kind, gds, top = job
    os.makedirs(run_dir, exist_ok=True)
    if kind == "abut":
        owner, _, _ = assemble([job], os.path.join(run_dir, "array.gds"))
        gds = os.path.join(run_dir, "array.gds")
        top = [n for n, (k, o) in owner.items() if o == "abut_" + job[3]][0]
    _, _, lyrdb = kitdrc.run_drc(gds, top, os.path.join(run_dir, "drc"))
    marks, text = items(lyrdb)
    if kind == "abut":
        rename = {n: o for n, (k, o) in owner.items()}
        marks = [(r, rename.get(c.split(":")[0], c.split(":")[0]), x, y) for r, c, x, y in marks]
    return marks, text


def run_single(jobs, run_dir):
    """every job on its own, one a core; result as run()"""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as ex:
        res = list(ex.map(lambda j: single(j, os.path.join(run_dir, j[0])), jobs))
    text = {}
    for _, t in res:
        text.update(t)
    return [(j[0], m) for j, (m, _) in zip(jobs, res)], text


def main(argv):
    one = "--single" in argv
    argv = [a for a in argv if a != "--single"]
    if len(argv) != 3:
        sys.exit(__doc__)
    res, text = (run_single if one else run)(read_jobs(argv[1]), argv[2])
    lines = []
    for name, marks in res:
        rules = {}
        for m in marks:
            rules[m[0]] = rules.get(m[0], 0) + 1
        lines.append("JOB %s %d %s" % (name, len(marks), kitdrc.summary(rules)))
        for rule, cell, x, y in marks:
            lines.append("MARKER %s %s %s %.3f %.3f %s" % (name, rule, cell, x, y, text.get(rule, "")))
    os.makedirs(argv[2], exist_ok=True)
    with open(os.path.join(argv[2], "result.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(l for l in lines if l.startswith("JOB ")))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
