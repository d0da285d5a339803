current_design sol_ctrl

# CLOCK
create_clock -name clk -period 100.0 [get_ports clk]

# PORT LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# PORT DELAYS
# Budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set data_inputs [get_ports {rst_n trim_load code[*] trim_in[*]}]
set_input_delay {*}$outside -max 20.0 $data_inputs
set_input_delay {*}$outside -min 0.0 $data_inputs

# The comparator fires on cmp_ck, which rises on the falling edge, so dec counts from that edge.
set_input_delay {*}$outside -clock_fall -max 30.0 [get_ports dec]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports dec]

set_output_delay {*}$outside -max 20.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# en is asynchronous and enters through the two-register synchroniser, so it keeps a bound
# on its wire to the first stage and no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
