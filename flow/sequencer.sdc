# Sequencer constraints

source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 25 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Drivers and loads
# Each output drives one level_up input, about 25 fF of gate and its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Count port delays from the registers' mean clock arrival
set outside [at_mean_arrival clk]

# Static inputs
# QMODE is registered at cycle 0 with DELAY and QCODE, and also enters a two-register synchroniser that the
# sequencer follows while idle. Both paths are timed from the same input delay.
set_input_delay {*}$outside -max 10.0 [get_ports {delay[*] qmode qcode[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {delay[*] qmode qcode[*]}]

# Comparator decision
set_input_delay {*}$outside -max 40.0 [get_ports dec]
set_input_delay {*}$outside -min 0.0 [get_ports dec]

# DEC settles after the strobe's level shifter and the comparator latch, and hit samples it exactly two cycles
# after cmp_strobe rises. Allow two cycles for setup and keep the hold check at the launching edge.
set_multicycle_path 2 -setup -from [get_ports dec]
set_multicycle_path 1 -hold -from [get_ports dec]

# Level shifter outputs
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Asynchronous inputs
# RST_N asserts the reset asynchronously and is released through reset_meta and reset_n, so recovery and removal
# at those two registers are not timed. The internal reset_n that follows them is timed.
set_false_path -from [get_ports rst_n]

# SYNC and TEST come from the tester with no relation to CLK. Each enters a two-register synchroniser.
set_false_path -from [get_ports {sync test}]
