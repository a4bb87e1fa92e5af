# ps_core timing constraints
current_design ps_core

set clk_period 10.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# inputs and outputs
set inputs [all_inputs -no_clocks]
set_input_delay $io_delay -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# derate on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
