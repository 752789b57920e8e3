# Counter constraints at the 1 MHz conversion clock

current_design control

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]
set_input_transition 0.5 [get_ports clk]

# BS comes from the comparator latch, RST_N and LENGTH from the chip's logic
set inputs [all_inputs -no_clocks]
set_input_delay [expr {0.2 * $period}] -clock clk $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs

# RST and CHOP drive the phase generator, CODE and DONE the chip's logic
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
