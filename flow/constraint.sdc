create_clock -name clk -period 4000 -waveform {0 1000} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# microcontroller side
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk enable reset_n}]
set_load 0.02 [get_ports ready]

# bias_en and clamp drive the power-down and clamp gates of the analog blocks, about 100 fF each
set_load 0.1 [get_ports {bias_en clamp}]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# port budgets
set_input_delay {*}$outside -max 20 [get_ports {enable reset_n}]
set_input_delay {*}$outside -min 0 [get_ports {enable reset_n}]
set_output_delay {*}$outside -max 20 [get_ports ready]
set_output_delay {*}$outside -min 0 [get_ports ready]
set_output_delay {*}$outside -max 0 [get_ports {bias_en clamp}]
set_output_delay {*}$outside -min 0 [get_ports {bias_en clamp}]

# enable and reset_n are asynchronous to clk. A release near a clock edge can upset only sync, the
# first synchroniser stage, because every other flop then loads its reset value. Their paths keep a
# bound of 40 ns, input delay included, in place of recovery and removal checks.
set_max_delay 40 -ignore_clock_latency -from [get_ports {enable reset_n}]
set_false_path -hold -from [get_ports {enable reset_n}]
