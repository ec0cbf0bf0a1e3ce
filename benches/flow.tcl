# Controller through the stock flow

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib flow_reports.tcl]

proc fail {message} {
    puts stderr "flow bench: $message"
    exit 1
}

proc main {} {
    global root env

    # Check the tools and the flow
    foreach tool {make yosys openroad timeout} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool not found on PATH"
        }
    }
    if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
        fail "FLOW_HOME does not name the OpenROAD flow"
    }

    if {[info exists env(SIGNOFF_DIR)]} {
        set work [file normalize [file join $env(SIGNOFF_DIR) flow]]
    } else {
        set work [file join $root build flow]
    }
    file delete -force $work
    file mkdir $work

    # Run each stage in turn, two threads at most
    # The flow's own top target does not resolve its floorplan files, so the stages are named.
    set log [file join $work make.log]
    set make [list timeout 3600 make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
                  WORK_HOME=$work NUM_CORES=2]
    foreach stage {synth do-floorplan do-place do-cts do-route do-finish} {
        puts stderr "flow bench: $stage, log in $log"
        if {[catch {exec {*}$make $stage >>& $log} result options]} {
            fail "$stage failed ([dict get $options -errorcode]), see $log"
        }
    }

    # Read the figures from the flow's reports
    set tail [file join sky130hd ddr_ctrl base]
    if {[catch {
        flow_reports::figures [file join $work reports $tail] [file join $work results $tail] \
            [file join $work logs $tail]
    } figures]} {
        fail $figures
    }
    foreach name {period_ns derate_pct setup_slack_ns hold_slack_ns violations power_uw power_250mhz_uw} {
        puts "$name = [dict get $figures $name]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}
