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

`celab_glitch_1/gencell_variant.tcl` is not an answer: it places the fourteen
transistors of `celab_glitch_1` with the kit's device generators, with no
wiring, to measure how many sites the devices alone need (issue 11; its
header gives the rows). `tclsh bin/celab grade celab_glitch_1
tests/cases/forms/celab_glitch_1/gencell_variant.tcl` builds it in 15 sites
(template fails: no pins) and stops at build with 14 ("devices need 7.020 um
> 6.72 um"). The wired, generator-built reference (`cells/celab_glitch_1`) is 15
sites as well.

`celab_srpuf_1/metal1_variant.tcl` is not an answer either: the staff
`celab_srpuf_1` with its Metal2 `RESET_B` strap replaced by a GatPoly runner
under a raised NMOS row (issue 11). It builds in 6 sites, matches in both LVS
engines and passes the bench, and fails the kit DRC on NW.d only (the raised
NMOS is 0.30 um from the NWell, 0.31 needed): `cells/celab_srpuf_1/reference.md`.
