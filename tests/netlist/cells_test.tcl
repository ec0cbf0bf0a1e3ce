# Gate netlist converter tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
set kit $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set work [file join $root build tests netlist]
file mkdir $work
set passed 0
set failed 0

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "netlist tests: $name passed"
    } else {
        incr failed
        puts "netlist tests: $name FAILED: $detail"
    }
}

# Convert the small netlist and compare with the kit's port orders
set output [file join $work cells_small.spice]
catch {exec tclsh [file join $root scripts cells_to_spice.tcl] [file join $root tests cases cells_small.v] $kit $output 2>@1} log
set text ""
catch {set handle [open $output]; set text [read $handle]; close $handle}
report header [string match "*.subckt tiny_kit vin vss a y one*" $text] $log
report inverter [string match "*x_1_ a vss vss vin vin mid_0_ sky130_fd_sc_hd__clkinv_1*" $text] $text
report nand [string match "*x_2_ mid_0_ one vss vss vin vin y sky130_fd_sc_hd__nand2_1*" $text] $text
report tie [regexp {x_3_ vss vss vin vin one open\d+ sky130_fd_sc_hd__conb_1} $text] $text

# Expect a cell that the kit doesn't have to fail
set code [catch {exec tclsh [file join $root scripts cells_to_spice.tcl] [file join $root tests cases cells_unknown.v] $kit [file join $work cells_unknown.spice] 2>@1} log]
report unknown [expr {$code == 1 && [string match "*nokit_inv_1 is not in*" $log]}] $log

puts "netlist tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
