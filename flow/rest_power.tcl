# Power of the routed controller at rest, from the switching of a gate-level run
# The bench passes the flow's results folder, the run's dump, its clock period and the report to write.

foreach name {RESULTS VCD PERIOD REPORT} {
    if {![info exists ::env($name)]} {
        puts stderr "rest power: $name is not set"
        exit 1
    }
}

# The fast corner, where the cells draw most
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty $lib
read_db [file join $::env(RESULTS) 6_final.odb]
read_spef [file join $::env(RESULTS) 6_final.spef]
create_clock -name clk -period $::env(PERIOD) [get_ports clk]
set_propagated_clock [all_clocks]
read_vcd -scope flow_rest_tb/dut $::env(VCD)
report_power > $::env(REPORT)
