current_design heron_cal

# Clock
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Interface
# The ports meet registers of the same 20 MHz clock outside the block, and the logic out there takes
# 40 % of the period. Minimum delays are zero, so hold is checked against a launch with no delay.
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs
set_input_delay -clock clk -max [expr {0.4 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.4 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# Derate
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
