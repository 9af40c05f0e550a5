# Figures not yet met

One row per figure the project has not met yet. CI prints this file at the end of
every run (`tests/all.tcl`); a test may be skipped only when its name is in the
"where tested" column of a row here (any other skipped test counts as failed), and
`make release` refuses to tag while a row is left. Remove a row in the commit that
meets its figure, with the measurement.

| what | target | measured | where tested |
|---|---|---|---|
| No horizontal Metal2 straps or obstructions in the lab cells (issue 11, item 1) | cell wiring and pins on Metal1 where the cell allows | `celab_mtrng_1`, `celab_arbiter_1`, `celab_alarm_1`, `celab_glitch_1`, `celab_shield_1` (8 sites: GatPoly runners under the NMOS and over the PMOS, NMOS 0.73 um and the OAI's N1-gate PMOS 1.01 um; worst typ delay 0.536 ns against 0.535) and every new cell are Metal1-only; left: `celab_arbstage_1` (19): no Metal1-only wiring found (A, B, CN and each mux's m cross the Z paths and supply columns; the shield's two runners would carry two of them), the site count such a version would need is not measured; `celab_srpuf_1`: Metal1-only variants (6 sites, GatPoly runner under a raised NMOS) fail: NMOS 0.74 (`tests/cases/forms/celab_srpuf_1/metal1_variant.tcl`) NW.d 3 times (0.30 against 0.31 um) ; NMOS 0.73 (`metal1_w073_variant.tcl`, DRC and both LVS clean against a CDL at 0.73, and since the race has two bench steps the slow release step too) would change the lab's netlist (answers at 0.74 um would fail LVS) | cells/<cell>/reference.md; no test |
| `celab_mtrng_1` CLK->Q rise_transition falls with load at 1 fF (issue 12, item 2) | every table of every corner monotone in load (tests/lib.test) | at 1 fF, CLK slews 0.174 and 0.3294 ns, the rise transition reads longer than at 23 fF: typ_1p20V 0.422 / 0.506 against 0.334 / 0.333 ns; also slow_1p08V, fast_1p32V, typ_1p50V, slow_1p35V (one or two rows each; fast_1p65V and every other cell clean). The resolution from mid-rail under the 1000 nA imbalance starts while a slow CLK still holds the equaliser partly on, and at 1 fF Q follows that slow start between 65 and 80 %, the window its transition is read in | lib-tables-typ_1p20V_25C-celab_mtrng_1 lib-tables-slow_1p08V_125C-celab_mtrng_1 lib-tables-fast_1p32V_m40C-celab_mtrng_1 lib-tables-typ_1p50V_25C-celab_mtrng_1 lib-tables-slow_1p35V_125C-celab_mtrng_1 |
| Batched kit DRC per layout on 2 cores (issue 14) | under a quarter of a separate run's CPU in every CI run | 0.105 and 0.314 in two 2-core CI runs (the second: the batch took 197 s CPU instead of 80 s, beside lab0.test's own batched DRC; KLayout runs 8 threads on 2 cores); 0.110 on 4 cores, 0.096 on 8. Session 5: 0.113 (2 cores), 0.125 (4), 0.123 (6); batch.test now times a batch again when its kit run was repeated as incomplete (its CPU then held two runs: one cause of the 0.314 that the log of that run cannot confirm) and prints the repeats | batch-3.2 (not skipped) |
