# Slack and power per corner

set report $::env(REPORTS_DIR)/6_corners.rpt
set channel [open $report w]

# Write the worst slack of each corner
foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -corner $corner -max]
    set hold [sta::worst_slack -corner $corner -min]
    puts $channel [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
}
close $channel

# Write power at the CK_REF rate and at the flow's rate
# pd and preset hold still while the loop runs, so they get no toggles. At rest A and B change at
# most once in 64 cycles, the deadband's beat, so the power is the controller's at rest.
set_power_activity -input_ports [get_ports {pd preset[*]}] -activity 0.0
set_power_activity -input_ports [get_ports {a b}] -activity [expr {1.0 / 64}]
foreach {name period} {ck_ref 6.667 flow 4.0} {
    create_clock -name clk -period $period [get_ports clk]
    set_propagated_clock [all_clocks]
    foreach corner $::env(CORNERS) {
        set file $::env(REPORTS_DIR)/6_power_${name}_${corner}.rpt
        puts "corners: power at $period ns, $corner corner, in $file"
        report_power -corner $corner > $file
    }
}
