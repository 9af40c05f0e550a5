# views/ -- library views of the celab13 lab cells

Written by the tools, never by hand (CI regenerates and compares them byte for byte):

| file | made by | from |
|---|---|---|
| `celab13.lef` | `tclsh bin/celab lef` (tcl/celab/views.tcl, checks/gds_shapes.py) | build/gds: pins on Metal1, Via1, Metal2 |
| `celab13_<corner>.lib` | `tclsh bin/celab lib` (tcl/celab/char.tcl) | ngspice on build/ext/<cell>/<cell>_pex.spice |

Checks: `tclsh tests/views.test` (regenerate-and-compare, OpenSTA with the kit Liberty,
OpenROAD with the kit tech and cell LEF, `checks/lef_check.py` pins-on-GDS-shapes for
Metal1/Via1/Metal2, re-simulation off the grid, damage tests).

## State (2026-12-16 02:10)

Liberty holds celab_rostage_1, celab_decap_1, celab_tap_1 only.
Not yet in the Liberty:
- combinational celab_rostage_2, celab_arbstage_1, celab_shield_1 (LVS clean; the
  characteriser handles them, the run did not finish in time on the loaded machine);
- the stateful cells celab_arbiter_1, celab_srpuf_1, celab_alarm_1, celab_mtrng_1,
  celab_glitch_1 (`bin/celab lib` has no ff/latch characterisation yet).

## Regeneration time (measured 2026-12-16, machine shared with other jobs)

One `bin/celab lib` of every combinational cell at the three corners plans 66 ngspice
decks (48 arc decks sweeping 7x7 points each, 18 leakage decks). With load average ~11
the first four celab_arbstage_1 typ arc decks ran in parallel in 2.2 to 2.5 min wall each;
at load average 33-37 the same decks took over 20 min each, and the run did not finish
within 50 min. The 10-minute target on 4 cores is not shown: from the first figure,
48 arc decks / 4 at ~2.3 min would be ~28 min even on an idle machine (an estimate, not
a measurement). Also seen and fixed in `::celab::char::run_jobs`: with `exec ngspice > log` the
job pipe ended at once and the blocking close waited for jobs in start order, so a
finished job kept its slot (ps: 2 of 4 slots on finished leakage decks); the job shell now
writes "done" when ngspice ends (a sleep test: 5 jobs of 6,1,1,1,1 s on 2 slots took
8.8 s before, 6.1 s after). The figures above are from before the fix.
