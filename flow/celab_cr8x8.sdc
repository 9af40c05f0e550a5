# flow/celab_cr8x8.sdc -- constraints of celab_cr8x8 (ORFS SDC_FILE)
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  [expr {0.2 * $clk_period}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
# alarm_in is asynchronous (it sets the sticky alarm latch directly)
set_false_path -from [get_ports alarm_in]
# the arbiter chains race by design and the ring runs free: not timed paths
set_false_path -through [get_pins -of_objects [get_cells -hierarchical -filter "ref_name == celab_arbiter_1"]]
set_false_path -through [get_pins -of_objects [get_cells -hierarchical -filter "ref_name =~ celab_rostage_*"]]
