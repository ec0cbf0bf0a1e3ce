# Controller constraints

current_design ddr_ctrl

# CK_REF at the macro pin
set period 4.0
create_clock -name clk -period $period [get_ports clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Beat samplers, clock to output at ff and ss
# They are clocked by CK_REF at the macro pin, so the hold check against the routed tree is real.
set_input_delay -clock clk -min 0.17 [get_ports {a b}]
set_input_delay -clock clk -max 0.41 [get_ports {a b}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {a b pd preset[*]}]

# Power-down and preset
# pd is an asynchronous reset and CK_REF is stopped while it is high, so its release gets a bound and no
# hold check. preset is loaded only while the wake flip-flops hold the controller, and is steady from
# before pd falls.
set_input_delay -clock clk 0.0 [get_ports {pd preset[*]}]
set_max_delay -ignore_clock_latency $period -from [get_ports {pd preset[*]}]
set_false_path -hold -from [get_ports {pd preset[*]}]

# Array drivers
set_output_delay -clock clk -max 1.0 [get_ports {seg[*] bin[*] dither}]
set_output_delay -clock clk -min 0.0 [get_ports {seg[*] bin[*] dither}]
set_load 0.01 [all_outputs]
