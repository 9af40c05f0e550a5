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
