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

refcopy.mag (the staff reference's own saved .mag) must pass: the kit-width pSD
strips are the MASKHINTS_PSD property that celab::util::finish sets, saved in the
.mag. (Magic 8.3.629 stores that property empty when its values are passed as one
string; finish passes them as separate values.)

gencell_hv.tcl, gencell_other.tcl and gencell_param.tcl call `magic::gencell` as a
generator may, but for a device outside the labs (`sg13g2::sg13_hv_nmos`), a
generator outside the kit (`toolkit::via`) or with a parameter the labs do not
allow (`guard 1`): the grader refuses each with its reason.
