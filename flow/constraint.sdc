# Self-test controller at 200 MHz, beside the Bulseg macro
current_design bist

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.015 [all_outputs]

# port budgets from the registers' mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The system drives the macro's inputs from the falling edge, as the controller does.
set system_inputs [get_ports {SYS_*}]
set_input_delay {*}$outside -clock_fall -max 0.5 $system_inputs
set_input_delay {*}$outside -clock_fall -min 0.1 $system_inputs

# TEST_EN comes from a register on the rising edge, which gives its path through the
# port mux a whole cycle. Hold repair keeps it off the macro's pins for the hold time.
set_input_delay {*}$outside -max 1.0 [get_ports TEST_EN]
set_input_delay {*}$outside -min 0.1 [get_ports TEST_EN]

# The macro's inputs must be stable before CLK rises and for its clock buffer's delay
# after it. We keep 0.2 ns for the wires to its pins and take 0.5 ns as that delay.
set macro_inputs [get_ports {CAM_WE CAM_WADDR* CAM_WDATA* CAM_SE CAM_KEY*}]
set_output_delay {*}$outside -max 0.2 $macro_inputs
set_output_delay {*}$outside -min -0.5 $macro_inputs

# MATCH is valid 2.5 ns after CLK rises at the latest. The fastest flag on transistors
# came 1.48 ns after it (ff_hot), and we take 1.0 ns as the earliest change.
set_input_delay {*}$outside -max 2.5 [get_ports CAM_MATCH*]
set_input_delay {*}$outside -min 1.0 [get_ports CAM_MATCH*]

set status [get_ports {DONE PASS FAIL_WORD*}]
set_output_delay {*}$outside -max 1.0 $status
set_output_delay {*}$outside -min 0.0 $status

# RST_N is released while TEST_EN is low, when every register's next state is its reset
# state, so its release keeps a bound but no hold check.
set_input_delay {*}$outside 0.0 [get_ports RST_N]
set_max_delay 2.5 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
