###############################################################################
# Created by write_sdc
###############################################################################
current_design ddr_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 4.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {pd}]\
           [get_ports {preset[0]}]\
           [get_ports {preset[1]}]\
           [get_ports {preset[2]}]\
           [get_ports {preset[3]}]\
           [get_ports {preset[4]}]\
           [get_ports {preset[5]}]\
           [get_ports {preset[6]}]] 4.0000
set_false_path -hold\
    -from [list [get_ports {pd}]\
           [get_ports {preset[0]}]\
           [get_ports {preset[1]}]\
           [get_ports {preset[2]}]\
           [get_ports {preset[3]}]\
           [get_ports {preset[4]}]\
           [get_ports {preset[5]}]\
           [get_ports {preset[6]}]]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0600
###############################################################################
# Design Rules
###############################################################################
