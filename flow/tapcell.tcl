# flow/tapcell.tcl -- ORFS TAPCELL_TCL for celab_cr8x8: cut rows as the
# ihp-sg13g2 platform does (the kit has no tap cells), then place the lab's
# celab_tap_1 every CELAB_TAP_DISTANCE um.
cut_rows
tapcell -tapcell_master $::env(TAP_CELL_NAME) -distance $::env(CELAB_TAP_DISTANCE)
