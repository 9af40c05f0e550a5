# A class graded at once

Written by `tclsh bin/celab class-timing -n 40 -cell celab_rostage_1` on 2026-12-17 00:15 UTC, 2 CPUs.
The class: 40 submissions of celab_rostage_1, the reference and its 11 committed cases (tests/cases/celab_rostage_1) in turn.
grade-all builds every one up to DRC, runs one batched kit DRC (alone and abutted) and then the rest;
the separate calls run `bin/celab grade` on each, 2 at once.

| how | CPU s | wall s | wall per submission s |
|---|---|---|---|
| grade-all | 481 | 277 | 6.9 |
| 40 separate grade calls | 1004 | 554 | 13.8 |

grade-all / separate: 0.48 in CPU, 0.50 in wall time. Submissions graded differently: none.
