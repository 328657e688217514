source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name clk -period 3144.654 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The comparator clock is clk gated by fire_rise and fire_fall. A combinational generated clock on the port
# takes its latency through the gate's clock inputs only, not through the enable registers.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational [get_ports cmp_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# PORT DELAYS
set outside [at_mean_arrival clk]
set quarter [expr {3144.654 / 4}]

# The comparator fires on the rise of cmp_clk, which follows the rise of clk in the first pass and its
# fall in the second, so cmp_q is launched from both edges. Its delay covers the clock delay cell and a
# slow regeneration near balance, and stays well inside the half period before it is sampled.
set_input_delay -clock cmp_clk -max 1000 [get_ports cmp_q]
set_input_delay -clock cmp_clk -min 5 [get_ports cmp_q]
set_input_delay -clock cmp_clk -clock_fall -add_delay -max 1000 [get_ports cmp_q]
set_input_delay -clock cmp_clk -clock_fall -add_delay -min 5 [get_ports cmp_q]

set_input_delay {*}$outside -max 20 [get_ports rst_n]
set_input_delay {*}$outside -min 0 [get_ports rst_n]

# The code and the lock flag are read by the analog core, which settles for three cycles on each bit.
set_output_delay {*}$outside -max $quarter [get_ports {code[*] locked}]
set_output_delay {*}$outside -min 0 [get_ports {code[*] locked}]

# EXCEPTIONS
# rst_n is asynchronous to clk and is released through the two-stage synchronizer, so only its wire
# delay is bounded and its removal check is dropped.
set_max_delay -ignore_clock_latency 40 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
