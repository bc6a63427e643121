# ILCM controller constraints

source /opt/signoff/sdc.tcl

# clocks
create_clock -name ref -period 10.0 [get_ports ref]
create_clock -name cnt_clk -period 2.0 [get_ports cnt_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# split the inputs
set asynchronous_names {inj_in manual slow}
set asynchronous_inputs [get_ports -quiet $asynchronous_names]
set reference_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[get_name $port] ni $asynchronous_names} {
    lappend reference_inputs $port
  }
}

# port budgets on REF
set outside [at_mean_arrival ref]
set_input_delay {*}$outside -max 2.0 $reference_inputs
set_input_delay {*}$outside -min 0.1 $reference_inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# INJ_IN, MANUAL and SLOW are asynchronous to REF. Each enters through two flops
# (MANUAL also as an asynchronous reset), so no path from these pins is timed.
set_false_path -from $asynchronous_inputs

# The count gate enters the cnt_clk domain through gate_meta and gate_sync.
set_false_path -from [get_clocks ref] -to [get_pins gate_meta*/D]

# The counter leaves reset while the gate is low, when every cnt_clk flop loads
# the value it was reset to, so the release needs no timing.
set_false_path -from [get_cells {reset_pipe[1]*}] -to [get_clocks cnt_clk]

# The count is read in the hold state, only after the counter has stopped.
set_false_path -from [get_cells {count_low* count_mid* count_high*}] -to [get_clocks ref]
