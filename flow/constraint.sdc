# faitrim_cal: 2 MHz calibration clock, constrained at 2.5 MHz
current_design faitrim_cal

set clk_period 400
set io_budget [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -clock clk -max $io_budget $inputs
set_input_delay -clock clk -min 1.0 $inputs
set_output_delay -clock clk -max $io_budget [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n and trip come from analog detectors with no relation to clk, and each lands on a
# two-stage synchroniser, so only their setup bound is kept.
set_false_path -hold -from [get_ports {rst_n trip}]

set_max_fanout 8 [current_design]

# on-chip variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
