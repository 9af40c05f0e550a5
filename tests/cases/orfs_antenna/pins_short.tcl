# tests/cases/orfs_antenna/pins_short.tcl -- the wrong input for
# tests/orfs_antenna.test (CELAB_ANT_PINS=<this file>): every pin on the east
# edge, so each d net is short, global routing finds no antenna violation and
# no diode is inserted: the test must fail.
set_io_pin_constraint -pin_names [get_ports {d[*] clk rst_n q[*]}] -region right:*
