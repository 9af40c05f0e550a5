# tests/cases/forms -- one answer in the three hand-in forms

`celab_rostage_1/answer.tcl` is a generator that places the kit's device
generators (`magic::gencell sg13g2::sg13_lv_nmos` / `sg13_lv_pmos`, nf=2 with
separate gates) on the template, as the handout asks (an earlier
generator-built version of the staff reference: its pin A is 0.19 um tall,
which grades `pass` but left the block router no access point, DRT-0073;
the reference now draws the PMOS contacts short with `diffcov` and keeps
every pin 0.43 um tall). `celab_rostage_1/answer.mag` is the same layout saved by Magic
as a hierarchical cell whose two subcells are those device cells, saved beside
it (`sg13_lv_nmos_*.mag`, `sg13_lv_pmos_*.mag`), as `make_forms.tcl` makes them;
tests/grade.test makes the third form, a `.gds` with the same subcells, at test
time (git keeps no GDS). All three must grade `pass` with 4 sites and LVS
matched in both engines.

`edited/edited.mag` has its NMOS subcell's parameters changed (w 0.74 -> 1.0)
without the drawing being made again: the grader makes every device subcell
again from its parameters with the kit's generator and fails the build when
that gives another cell. `missing/missing.mag` is the top cell without its
subcells: the build fails and says which file to hand in beside it.
