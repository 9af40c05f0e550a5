# views/ -- library views of the celab13 lab cells

Written by the tools, never by hand (CI regenerates and compares them byte for byte):

| file | made by | from |
|---|---|---|
| `celab13.lef` | `tclsh bin/celab lef` (tcl/celab/views.tcl, checks/gds_shapes.py) | build/gds: pins on Metal1, Via1, Metal2 |
| `celab13_<corner>.lib` | `tclsh bin/celab lib` (tcl/celab/char.tcl) | ngspice on build/ext/<cell>/<cell>_pex.spice |

Checks: `tclsh tests/views.test` (regenerate-and-compare, OpenSTA with the kit Liberty,
OpenROAD with the kit tech and cell LEF, `checks/lef_check.py` pins-on-GDS-shapes for
Metal1/Via1/Metal2, re-simulation off the grid, damage tests).

## State (2026-12-16 02:20)

Liberty: every combinational and physical cell that is built and LVS clean
(celab_arbstage_1, celab_decap_1, celab_rostage_1, celab_rostage_2, celab_shield_1,
celab_tap_1). Not yet in the Liberty: the stateful cells celab_arbiter_1, celab_srpuf_1,
celab_alarm_1, celab_mtrng_1, celab_glitch_1 (`bin/celab lib` has no ff/latch
characterisation yet).

## Regeneration time (measured 2026-12-16 02:10-02:19, 4 cores, shared machine)

`time tclsh bin/celab lib -out build/h16/new` (all six cells, three corners, 66 ngspice
decks of which 48 arc decks sweep 7x7 points each, T(char_jobs) = 4 at once):
531 s wall (8.9 min), 1631 s user CPU, load average 10 to 20 from other jobs.
Under load average 33-37 earlier the same decks took over 20 min each.

`::celab::char::run_jobs` fix (same run): with `exec ngspice > log` the job pipe ended at
once and the blocking close waited for jobs in start order, so a finished job kept its slot
(ps: 2 of 4 slots on finished leakage decks); the job shell now writes "done" when ngspice
ends (a sleep test: 5 jobs of 6,1,1,1,1 s on 2 slots took 8.8 s before, 6.1 s after).
