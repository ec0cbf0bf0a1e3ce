# Controller mapped to kit cells

yosys -import
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output [lindex $::argv end]

# Map to sky130_fd_sc_hd, ties included
read_liberty -lib $liberty
read_slang rtl/ddr_ctrl.sv
synth -top ddr_ctrl -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports -format _
splitnets -format _
opt_clean -purge

# Write the gate netlist
write_verilog -noattr -noexpr $output
