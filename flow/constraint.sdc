current_design lorband_ctrl

create_clock -name ref_clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks ref_clk]
set_clock_uncertainty -hold 0.05 [get_clocks ref_clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# the enables drive the macro's own input buffers; mode, enable and rst_n come from registers on ref_clk
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
