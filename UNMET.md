# Figures not yet met

One row per figure the project has not met yet. CI prints this file at the end of
every run (`tests/all.tcl`); a test may be skipped only when its name is in the
"where tested" column of a row here (any other skipped test counts as failed), and
`make release` refuses to tag while a row is left. Remove a row in the commit that
meets its figure, with the measurement.

| what | target | measured | where tested |
|---|---|---|---|
| `.ci/run` from a fresh clone pinned to 2 cores (`taskset -c 0,1`) | within 60 min | after 64 min 1 of 11 test files had finished (batch.test, 1189 s; bits.test's glitch dip grid and damage.test's Liberty regenerations still running), commit 7b9aed5; other runs on the other cores for most of it. Session 2, before the batched DRC: not finished in 44 min | README "Run times"; no test |
| `celab_glitch_1` CLK slew at the fast corner | captures with every CLK slew of the kit's Liberty index (to 1.263 ns) | fails to capture a 0 above 0.6408 ns CLK slew (fast); Liberty says `max_transition 0.6408` | views.test, flow-4.5 (block STA fails on any slew violator) |
| References placing their transistors with the kit's device generators (issue 11, item 1) | every reference (or its notes say why not, with the site count both ways measured) | 1 of 10 with devices (`celab_decap_1`); a generator-built `celab_rostage_1` (4 sites, delay as painted) could not be routed (pin A 0.19 um tall, DRT-0073 in the block; its `reference.md`), the other 8 say why in `cells/<cell>/reference.md` without a measured site count | grade.test (grade-1.forms), cells/<cell>/reference.md; no test counts the painted cells |
| No horizontal Metal2 straps or obstructions in the lab cells (issue 11, item 1) | cell wiring and pins on Metal1 where the cell allows | unchanged: `celab_srpuf_1` (RESET_B pads), `celab_arbstage_1`, `celab_shield_1`, `celab_mtrng_1`, `celab_glitch_1` still draw Metal2 | no test |
