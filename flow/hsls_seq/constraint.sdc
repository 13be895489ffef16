current_design hsls_seq

set period 10.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# EN is asynchronous and reaches only the reset and set pins. Its delay is bounded to half a
# period, so that every register leaves reset before the synchroniser can pass EN on. The input
# delay only gives EN a clock, and the two exceptions replace both of its checks.
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
