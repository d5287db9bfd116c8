# ascycle_logic at 10 MHz on CLKG
create_clock -name CLKG -period 100 [get_ports CLKG]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_lgcp_1 -pin GCLK [get_ports CLKG]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {EN PORB DP DN}]
set_load 0.01 [all_outputs]

# Budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLKG]

# Phasegen latches DP and DN at the end of the decision slot, a few ns after the edge, and holds them to the next one.
set_input_delay {*}$outside -max 15.0 [get_ports {DP DN}]
set_input_delay {*}$outside -min 1.0 [get_ports {DP DN}]

# Phasegen latches the modes at the end of the decision slot, about 4 ns after the edge at the fast corner.
set_output_delay {*}$outside -max [expr {[get_property [get_clocks CLKG] period] - 4.0}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# EN and PORB reset asynchronously, and the release passes a two-flop synchroniser.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {EN PORB}]
set_false_path -hold -from [get_ports {EN PORB}]
