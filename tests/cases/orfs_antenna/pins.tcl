# tests/cases/orfs_antenna/pins.tcl -- PRE_IO_PLACEMENT_TCL: the d inputs on
# the west edge, every other pin on the east edge, so the flops (pulled east
# by q, clk and rst_n) end far from their d pins: the long, undiode'd nets.
set_io_pin_constraint -pin_names [get_ports {d[*]}] -region left:*
set_io_pin_constraint -pin_names [get_ports {clk rst_n q[*]}] -region right:*
