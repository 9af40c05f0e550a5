# Grader time per step

Written by `tclsh bin/celab grade-timing celab_shield_1 celab_decap_1 celab_mtrng_1 celab_glitch_1 celab_arbstage_1 celab_rostage_1` on 2026-12-16 05:14 UTC;
4 CPUs, load average before the run 0.20 4.10 8.40 (other jobs may share the machine).
Seconds of each step as the grade's report.md gives them (sim covers every corner;
"ref" is building and measuring the staff reference, the time of the area step,
whose own row gives no seconds: "-").

| cell | grade | intake | build | template | drc | lvs | sim | area | ref | whole grade | wall |
|---|---|---|---|---|---|---|---|---|---|---|---|
| celab_shield_1 | pass | 0.0 | 0.6 | 0.2 | 11.6 | 4.5 | 0.8 | - | 0.6 | 19.9 | 20.0 |
| celab_decap_1 | pass | 0.0 | 0.6 | 0.2 | 12.0 | 3.5 | - | - | 0.4 | 18.3 | 18.4 |
| celab_mtrng_1 | pass | 0.0 | 0.4 | 0.2 | 9.8 | 4.4 | 1.0 | - | 0.5 | 18.3 | 18.3 |
| celab_glitch_1 | pass | 0.0 | 0.6 | 0.2 | 13.1 | 4.7 | 1.5 | - | 0.5 | 22.7 | 22.7 |
| celab_arbstage_1 | pass | 0.0 | 0.6 | 0.2 | 13.1 | 4.2 | 3.8 | - | 0.5 | 24.6 | 24.6 |
| celab_rostage_1 | pass | 0.0 | 0.6 | 0.2 | 12.8 | 4.1 | 0.5 | - | 0.5 | 21.0 | 21.1 |
