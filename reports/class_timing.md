# A class graded at once

Written by `tclsh bin/celab class-timing -n 40 -cell celab_rostage_1` on 2026-12-16 19:21 UTC, 2 CPUs.
The class: 40 submissions of celab_rostage_1, the reference and its 7 committed cases (tests/cases/celab_rostage_1) in turn.
grade-all builds every one up to DRC, runs one batched kit DRC (alone and abutted) and then the rest;
the separate calls run `bin/celab grade` on each, 2 at once.

| how | CPU s | wall s | wall per submission s |
|---|---|---|---|
| grade-all | 377 | 213 | 5.3 |
| 40 separate grade calls | 883 | 492 | 12.3 |

grade-all / separate: 0.43 in CPU, 0.43 in wall time. Submissions graded differently: none.
