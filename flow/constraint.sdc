# Constraints of majnull_ctrl

current_design majnull_ctrl

set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk]

# Propagate the clock once the tree exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Time every input in the centre decision's window
# The comparator's latch can change from the rising edge to 20 ns after it. Gain, sense,
# cal_all and the reset release are static pins of the bench, and the same window bounds them.
set_input_delay -clock clk -max 20.0 [all_inputs -no_clocks]
set_input_delay -clock clk -min 0.0 [all_inputs -no_clocks]

# Settle switch drivers and comparator enables 10 ns ahead of the next edge
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
