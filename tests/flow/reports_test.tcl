# Flow report reader tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches lib flow_reports.tcl]

set cases [file join $root tests cases]
set good [file join $cases flow_good]
set work [file join $root build tests flow]
set report_prefix "flow tests"
source [file join $root tests lib report.tcl]

# Copy the good run with one file replaced, or left out where the replacement is empty
proc variant {name file replacement} {
    global good work
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $good *] {
        file copy $path $folder
    }
    file delete [file join $folder $file]
    if {$replacement ne ""} {
        file copy $replacement [file join $folder $file]
    }
    return $folder
}

proc figures_of {folder} {
    return [flow_reports::figures $folder $folder $folder]
}

# Read the known run
set figures [figures_of $good]
report known [expr {[dict get $figures period_ns] == 4.0 && [dict get $figures derate_pct] == 5.0
                    && [dict get $figures setup_slack_ns] == -0.215 && [dict get $figures hold_slack_ns] == 0.083
                    && [dict get $figures setup_slack_slow_ns] == -0.215
                    && [dict get $figures setup_slack_fast_ns] == 1.3
                    && [dict get $figures violations] == 9 && [dict get $figures power_uw] == 12200.0
                    && [dict get $figures power_250mhz_uw] == 13900.0}] $figures

# Pick the worst with the corners the other way round
set figures [figures_of [variant swapped 6_corners.rpt [file join $cases flow_corners_swapped.rpt]]]
report worst_swapped [expr {[dict get $figures setup_slack_ns] == -0.215
                            && [dict get $figures hold_slack_ns] == 0.083
                            && [dict get $figures setup_slack_slow_ns] == 1.3
                            && [dict get $figures setup_slack_fast_ns] == -0.215}] $figures

# Expect every missing or broken report to fail
foreach {name file replacement expected} {
    missing_corners 6_corners.rpt "" "report missing"
    missing_route 5_2_route.log "" "report missing"
    missing_power 6_power_ck_ref_fast.rpt "" "report missing"
    one_corner 6_corners.rpt flow_corners_one.rpt "no slack for corner fast"
    garbled_corners 6_corners.rpt flow_corners_garbled.rpt "not a finite number"
    garbled_power 6_power_ck_ref_fast.rpt flow_power_garbled.rpt "0 Total rows"
    no_drc_count 5_2_route.log flow_route_no_count.log "no DRC count"
    no_late_derate 6_final.sdc flow_sdc_no_late.sdc "no early and late derate"
    garbled_finish 6_finish.rpt flow_finish_garbled.rpt "is not a count"
} {
    if {$replacement ne ""} {
        set replacement [file join $cases $replacement]
    }
    set folder [variant $name $file $replacement]
    set code [catch {figures_of $folder} message]
    report $name [expr {$code == 1 && [string match *$expected* $message]}] $message
}

# Read the rest run's log and the power step's annotation count
set rest [flow_reports::rest_run [flow_reports::text [file join $cases flow_rest_good.log]] good]
report rest_known [expr {[dict get $rest changes] == 32 && [dict get $rest code] == 40}] $rest
set pins [flow_reports::annotated [flow_reports::text [file join $cases flow_power_annotated.log]] good]
report annotated_known [expr {$pins == 11001}] $pins
foreach {name reader file expected} {
    rest_still rest_run flow_rest_still.log "did not change"
    rest_garbled rest_run flow_rest_garbled.log "no rest summary line"
    rest_missing rest_run flow_rest_missing.log "report missing"
    annotated_none annotated flow_power_none.log "no pin took"
    annotated_no_count annotated flow_power_no_count.log "no annotation count"
} {
    set code [catch {flow_reports::$reader [flow_reports::text [file join $cases $file]] $file} message]
    report $name [expr {$code == 1 && [string match *$expected* $message]}] $message
}

report_summary
