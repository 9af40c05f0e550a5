# tests/cases/hostile -- hostile and careless submissions for the grader

Each `<name>.<ext>` is a submission for `celab_tap_1` and `<name>.expect` the
grade it must get, read by tests/grade.test as a Tcl dict:
`cell <cell> grade <grade> check <first failing check> reason <substring>`,
optionally `absent <path>` (a file the submission tries to create) or
`present <path>` (a file the test creates and the submission tries to delete).

Cases that need a GDS (kit cell inside, renamed kit cell, wrong top, two tops,
empty top, misnamed or missing pin, a GDS named .tcl, a .mag with a renamed
pin) are made at test time in build/grade-cases/ by make_gds.py from the staff
reference's own build and the kit's GDS (nothing of the kit is committed).

refcopy.mag (the staff reference's own saved .mag) fails the template on pSD:
Magic does not keep the MASKHINTS_PSD property that celab::util::finish sets
(it is saved empty), so the kit-width pSD strips exist only in a GDS written in
the same session. A .mag submission must draw its pSD strips as layers.
