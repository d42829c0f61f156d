current_design urbisk_sequencer

# 20 MHz
create_clock -name clock -period 50 [get_ports clock]
set_clock_uncertainty -setup 0.2 [get_clocks clock]
set_clock_uncertainty -hold 0.05 [get_clocks clock]

# the flow repairs against the derate of the timing run
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# No clock edge times these pins. run and mode are sampled by two flops
# each, and reset_n may be released at any time with no synchroniser,
# since the reset state holds itself while the synchronised run is low.
# A bound keeps their wires short without a clocked budget.
set asynchronous_inputs [get_ports {reset_n run mode}]
set_input_delay 0 -clock clock $asynchronous_inputs
set_max_delay 5 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# column buffers of the analog switches
set_output_delay -max 10 -clock clock [all_outputs]
set_output_delay -min 0 -clock clock [all_outputs]
set_load 0.05 [all_outputs]
