# Timing of the routed controller at one corner

read_liberty $::env(ILCM_LIBERTY)
read_verilog $::env(ILCM_NETLIST)
link_design ilcm_ctrl
read_spef $::env(ILCM_SPEF)

# Read the SPEF ahead of the SDC, because the port budgets count from the propagated tree.
set ::clock_tree_built 1
read_sdc $::env(ILCM_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# paths and worst slacks
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
