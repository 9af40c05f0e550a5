# Figures not yet met

One row per figure the project has not met yet. CI prints this file at the end of
every run (`tests/all.tcl`); a test may be skipped only when its name is in the
"where tested" column of a row here (any other skipped test counts as failed), and
`make release` refuses to tag while a row is left. Remove a row in the commit that
meets its figure, with the measurement.

| what | target | measured | where tested |
|---|---|---|---|
| `.ci/run` from a fresh clone pinned to 2 cores (`taskset -c 0,1`) | within 60 min | not finished in 44 min (2026-12-16, before the batched DRC) | README "Run times"; no test |
| `celab_glitch_1` CLK slew at the fast corner | captures with every CLK slew of the kit's Liberty index (to 1.263 ns) | fails to capture a 0 above 0.6408 ns CLK slew (fast); Liberty says `max_transition 0.6408` | views.test, flow-4.5 (block STA fails on any slew violator) |
| Liberty at the kit's six corners, regenerated with the converged settings (issue 12) | `views/celab13_<corner>.lib` for typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C, typ_1p50V_25C, slow_1p35V_125C, fast_1p65V_m40C, each byte-equal on a rerun | typ_1p20V_25C and slow_1p08V_125C regenerated; fast_1p32V_m40C is still the pre-issue-12 table; the three new corners not written: the six-corner `bin/celab lib` was stopped after 60 min wall (7628 s user CPU, 4 ngspice, load 20 to 47) with 161 of about 290 decks done, celab_arbstage_1 fast decks at 15 min each (2026-12-16). `make views` resumes from the finished decks | views.test views-lib-regen-*, views-sta-*, views-resim-*; lib.test lib-tables-*, lib-energy-*, lib-sta-arcs-*, lib-conv |
| `celab_mtrng_1` CLK->Q tables monotone in load | no delay or transition value below its left neighbour | cell_rise/cell_fall fall with load in slew rows 3 and 4 (typ: 0.639 -> 0.547 ns), transitions in row 5; 24 places at slow (2026-12-16) | lib.test lib-tables-* |
| Internal energy positive (issue 12) | every rise_power / fall_power value > 0 | negative at light loads: celab_rostage_1/2 fall_power, celab_shield_1 rise/fall, celab_arbstage_1 rise_power (output charged through the pass gate from the input, not from the supply, but C.VDD^2 is still subtracted), celab_mtrng_1; 49 tables at typ (2026-12-16) | lib.test lib-energy-* |
| `celab_mtrng_1` leakage | a static leakage figure (no crowbar, never negative) | typ 11.5 uW average (CLK-high state 22.9 uW: the equaliser's crowbar current), !CLK state negative at fast_1p32V_m40C in the old table (2026-12-16) | none yet |
| Convergence test CPU (issue 12) | `lib-conv` (fine run of every arc, six corners) small beside the 60 min 2-core CI | typ_1p20V_25C not finished in 50 min wall with 4 ngspice at load ~45-50 (fine decks 15 to 20+ min wall each): 10 of 29 decks done; their 1568 points against the table: 3 over tolerance, all celab_mtrng_1 at the slowest CLK slew (delay 3.4 %, metastable resolution), worst elsewhere 0.33 % delay, 0.63 % transition; other corners not run (2026-12-16) | lib.test lib-conv |
| reports/compare*.md and datasheets from the issue-12 tables | regenerated from the six new Liberty files | not regenerated (needs the six corners and `make` results in build/result) | none (make views) |
