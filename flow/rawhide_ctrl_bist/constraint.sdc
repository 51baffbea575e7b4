# ============================================================================
# constraint.sdc  Timing constraints of the controller with its self-test
# ============================================================================
current_design rawhide_ctrl_bist

# Clock, 40 MHz
set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Ports, a fifth of the period on each side
set inputs [all_inputs -no_clocks]
set_input_delay  [expr {0.2 * $clk_period}] -clock clk $inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.02 [all_outputs]
