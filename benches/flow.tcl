# Controller through the stock flow

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib flow_reports.tcl]

proc fail {message} {
    puts stderr "flow bench: $message"
    exit 1
}

# Simulate the routed netlist at rest and write its power report from that run's switching
# Icarus runs the kit's functional cell models with a small unit delay, so that the clock gate's
# latch and the registers behind it settle in order.
proc rest_power {work results reports name period} {
    global root env
    set run [file join $work rest_$name]
    file delete -force $run
    file mkdir $run
    set models [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set log [file join $run rest.log]
    if {[catch {
        exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.01 -Pflow_rest_tb.PERIOD_NS=$period \
            -o [file join $run rest.vvp] [file join $root benches flow_rest_tb.sv] \
            [file join $results 6_final.v] [file join $models primitives.v] \
            [file join $models sky130_fd_sc_hd.v] >& $log
        exec sh -c "cd '$run' && timeout 600 vvp -n rest.vvp" >>& $log
    } message]} {
        fail "rest run at $period ns failed ($message), see $log"
    }
    if {[catch {flow_reports::rest_run [flow_reports::text $log] $log} rest]} {
        fail $rest
    }
    set report [file join $reports 6_power_${name}_fast.rpt]
    set log [file join $run power.log]
    if {[catch {
        exec env RESULTS=$results VCD=[file join $run rest.vcd] PERIOD=$period REPORT=$report \
            timeout 600 openroad -no_init -exit [file join $root flow rest_power.tcl] >& $log
    } message]} {
        fail "rest power at $period ns failed ($message), see $log"
    }
    if {[catch {flow_reports::annotated [flow_reports::text $log] $log} pins]} {
        fail $pins
    }
    puts stderr "flow bench: rest at $period ns, [dict get $rest changes] changes, code\
        [dict get $rest code], $pins pins annotated"
}

proc main {} {
    global root env

    # Check the tools and the flow
    foreach tool {make yosys openroad timeout iverilog vvp} {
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

    # Take the routed controller's power at rest at the CK_REF rate and at the flow's rate
    set tail [file join sky130hd ddr_ctrl base]
    foreach {name period} {ck_ref 6.667 flow 4.0} {
        rest_power $work [file join $work results $tail] [file join $work reports $tail] $name $period
    }

    # Read the figures from the flow's reports
    if {[catch {
        flow_reports::figures [file join $work reports $tail] [file join $work results $tail] \
            [file join $work logs $tail]
    } figures]} {
        fail $figures
    }
    foreach name {period_ns derate_pct setup_slack_ns setup_slack_slow_ns setup_slack_fast_ns
                  hold_slack_ns violations power_uw power_250mhz_uw} {
        puts "$name = [dict get $figures $name]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}
