#!/usr/bin/env python3
"""checks/drop_instances.py -- a copy of a layout with every instance of one
master removed from its top cell (KLayout Python): a routed block without
its antenna diodes, for tests/orfs_antenna.test.

Usage: drop_instances.py <in.gds> <top> <master> <out.gds>
Prints "DROPPED <n> <master> from <top>" and exits 0; exits 1 when the top
cell has no instance of the master (nothing would be damaged).
"""
import sys

import klayout.db as db


def main():
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    src, top, master, out = sys.argv[1:5]
    ly = db.Layout()
    ly.read(src)
    t = ly.cell(top)
    m = ly.cell(master)
    if t is None or m is None:
        sys.exit("drop_instances: no cell %s or %s in %s" % (top, master, src))
    gone = [i for i in t.each_inst() if i.cell_index == m.cell_index()]
    for i in gone:
        i.delete()
    if not gone:
        print("DROPPED 0 %s from %s" % (master, top))
        sys.exit(1)
    ly.write(out)
    print("DROPPED %d %s from %s" % (len(gone), master, top))


if __name__ == "__main__":
    main()
