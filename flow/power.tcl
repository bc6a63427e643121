# Power of the routed controller when locked

read_liberty $::env(ILCM_LIBERTY)
read_verilog $::env(ILCM_NETLIST)
link_design ilcm_ctrl
read_spef $::env(ILCM_SPEF)

# Define REF alone, at 100 MHz, because div_en holds the divider and so cnt_clk
# while locked. OpenSTA refuses an activity on a clock port, so cnt_clk must not be one.
create_clock -name ref -period 10.0 [get_ports ref]
set_propagated_clock [all_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Hold every other input (cnt_clk, the configuration, MANUAL low, INJ_IN gated off by
# MANUAL). The registers then hold too, so only the REF tree and clock pins switch.
set_power_activity -input -activity 0

report_power -digits 6
