# Controller netlist as kit cells

yosys -import
lassign $::argv netlist kit output

# Declare each kit cell with its SPICE pin order
# write_spice lists a cell's pins in the order its module declares them, and Liberty carries
# neither that order nor the power pins, so the declarations come from the kit's own subcircuits.
set stubs [file rootname $output]_cells.v
set source [open $kit r]
set text [string map [list "\n+" " "] [read $source]]
close $source
set channel [open $stubs w]
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> cell pins]} {
        set pins [regexp -all -inline {\S+} $pins]
        puts $channel "(* blackbox *) module $cell ([join $pins {, }]);"
        puts $channel "  inout [join $pins {, }];"
        puts $channel "endmodule"
    }
}
close $channel

# Read the synthesised netlist over the kit cells
read_verilog -lib $stubs
read_verilog $netlist
hierarchy -top ddr_ctrl

# Tie every cell's supply pins to vin and vss
add -input vin 1 ddr_ctrl
add -input vss 1 ddr_ctrl
foreach cell [split [string trim [tee -q -s result.string select -list ddr_ctrl/t:sky130_fd_sc_hd__*]] \n] {
    set name [lindex [split $cell /] end]
    foreach {pin net} {VPWR vin VPB vin VGND vss VNB vss} {
        connect -port $name $pin $net ddr_ctrl
    }
}

# Write the subcircuit
# write_spice writes the top module as bare instances, so the top mark is dropped first.
setattr -mod -unset top ddr_ctrl
yosys rename ddr_ctrl ddr_ctrl_kit
write_spice -big_endian -pos vin -neg vss $output
