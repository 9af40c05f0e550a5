# A class graded at once

Written by `tclsh bin/celab class-timing -n 40 -cell celab_rostage_1` on 2026-12-16 14:26 UTC, 2 CPUs.
The class: 40 submissions of celab_rostage_1, the reference and its 7 committed cases (tests/cases/celab_rostage_1) in turn.
grade-all builds every one up to DRC, runs one batched kit DRC (alone and abutted) and then the rest;
the separate calls run `bin/celab grade` on each, 2 at once.

| how | CPU s | wall s | wall per submission s |
|---|---|---|---|
| grade-all | 1072 | 589 | 14.7 |
| 40 separate grade calls | 1440 | 799 | 20.0 |

grade-all / separate: 0.75 in CPU, 0.74 in wall time. Submissions graded differently: none.
