# Grader time per step

Written by `tclsh bin/celab grade-timing celab_shield_1` on 2026-12-16 01:43 UTC;
4 CPUs, load average before the run 27.01 22.13 21.71 (other jobs may share the machine).
Seconds of each step as the grade's report.md gives them (sim covers every corner;
"ref" is building and measuring the staff reference for the area step).

| cell | grade | intake | build | template | drc | lvs | sim | area | ref | whole grade | wall |
|---|---|---|---|---|---|---|---|---|---|---|---|
| celab_shield_1 | pass | 0.0 | 2.6 | 0.5 | 47.9 | 8.6 | 53.3 | - | 2.6 | 118.7 | 118.8 |
