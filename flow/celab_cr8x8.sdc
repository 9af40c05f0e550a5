# flow/celab_cr8x8.sdc -- constraints of celab_cr8x8 (ORFS SDC_FILE)
# 20 ns closes at all three corners with the lab Liberty (stateful cells included),
# measured 2026-12-16 by tests/flow.test flow-4.5 (OpenSTA, routed parasitics):
# setup WNS typ 5.260, slow 4.462, fast 5.555 ns; hold WHS 0.289, 0.458, 0.192 ns.
# Worst setup path: celab_mtrng_1 (launched on the falling clock edge) -> port rnd.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  [expr {0.2 * $clk_period}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
# alarm_in is asynchronous (it sets the sticky alarm latch directly)
set_false_path -from [get_ports alarm_in]
# the arbiter chains race by design and the ring runs free: not timed paths
set_false_path -through [get_pins -of_objects [get_cells -hierarchical -filter "ref_name == celab_arbiter_1"]]
set_false_path -through [get_pins -of_objects [get_cells -hierarchical -filter "ref_name =~ celab_rostage_*"]]
