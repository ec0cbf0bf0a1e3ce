# Reports of the controller's flow run

namespace eval flow_reports {}

proc flow_reports::text {path} {
    if {![file readable $path]} {
        error "$path: report missing"
    }
    set channel [open $path r]
    set content [read $channel]
    close $channel
    return $content
}

proc flow_reports::number {value origin} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        error "$origin: '$value' is not a finite number"
    }
    return $value
}

# Read the clock period and the smaller of the early and late derates from the final SDC
proc flow_reports::constraints {sdc origin} {
    set periods {}
    set early {}
    set late {}
    foreach line [split $sdc \n] {
        if {[regexp {^\s*create_clock\s.*-period\s+(\S+)} $line -> value]} {
            lappend periods [number $value $origin]
        }
        if {[regexp {^\s*set_timing_derate\s} $line]} {
            if {![regexp {\s(\d*\.?\d+(?:[eE][-+]?\d+)?)\s*$} $line -> factor]} {
                error "$origin: unparsed derate \"[string trim $line]\""
            }
            if {[regexp {\s-early(\s|$)} $line]} {
                lappend early $factor
            } elseif {[regexp {\s-late(\s|$)} $line]} {
                lappend late $factor
            } else {
                error "$origin: derate without -early or -late \"[string trim $line]\""
            }
        }
    }
    if {[llength $periods] != 1} {
        error "$origin: [llength $periods] clock periods, expected one"
    }
    if {[llength $early] == 0 || [llength $late] == 0} {
        error "$origin: no early and late derate"
    }

    # Take the weakest derate of any kind
    set derate 1e9
    foreach factor $early {
        set derate [expr {min($derate, 100.0 * (1.0 - $factor))}]
    }
    foreach factor $late {
        set derate [expr {min($derate, 100.0 * ($factor - 1.0))}]
    }
    return [dict create period_ns [lindex $periods 0] derate_pct [format %.2f $derate]]
}

# Pick the worst setup and hold slack over the corners, and give each corner's setup slack
proc flow_reports::slack {report origin corners} {
    set found [dict create]
    foreach line [split $report \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^corner (\S+) setup_slack_ns (\S+) hold_slack_ns (\S+)$} [string trim $line] \
                  -> corner setup hold]} {
            error "$origin: unparsed line \"[string trim $line]\""
        }
        dict set found $corner [list [number $setup $origin] [number $hold $origin]]
    }
    set setup_worst 1e9
    set hold_worst 1e9
    set figures [dict create]
    foreach corner $corners {
        if {![dict exists $found $corner]} {
            error "$origin: no slack for corner $corner"
        }
        lassign [dict get $found $corner] setup hold
        dict set figures setup_slack_${corner}_ns $setup
        set setup_worst [expr {min($setup_worst, $setup)}]
        set hold_worst [expr {min($hold_worst, $hold)}]
    }
    dict set figures setup_slack_ns $setup_worst
    dict set figures hold_slack_ns $hold_worst
    return $figures
}

# Read the router's last DRC count and the last antenna check of the routing log
# The antenna report file stays empty on a clean design, so the log's own counts are read.
proc flow_reports::routing {log origin} {
    set drc [regexp -all -inline {Number of violations = (\d+)\.} $log]
    if {[llength $drc] == 0} {
        error "$origin: no DRC count of the detailed router"
    }
    set nets [regexp -all -inline {Found (\d+) net violations\.} $log]
    set pins [regexp -all -inline {Found (\d+) pin violations\.} $log]
    if {[llength $nets] == 0 || [llength $pins] == 0} {
        error "$origin: no antenna check"
    }
    return [expr {[lindex $drc end] + [lindex $nets end] + [lindex $pins end]}]
}

# Sum the slew, capacitance and fanout violations of the final report
proc flow_reports::electrical {report origin} {
    set total 0
    foreach kind {slew fanout cap} {
        set counts [regexp -all -inline "max $kind violation count (\\S+)" $report]
        if {[llength $counts] != 2} {
            error "$origin: [expr {[llength $counts] / 2}] max $kind violation counts, expected one"
        }
        set value [lindex $counts 1]
        if {![string is integer -strict $value]} {
            error "$origin: max $kind violation count '$value' is not a count"
        }
        incr total $value
    }
    return $total
}

# Read total power in uW from a report_power table
proc flow_reports::power {report origin} {
    set totals [regexp -all -line -inline {^Total[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]} $report]
    if {[llength $totals] != 5} {
        error "$origin: [expr {[llength $totals] / 5}] Total rows, expected one"
    }
    set watts [number [lindex $totals 4] $origin]
    return [format %.2f [expr {$watts * 1e6}]]
}

# Read the changes of A and B and the code of the gate-level rest run's log
proc flow_reports::rest_run {log origin} {
    if {![regexp {rest: (\d+) changes, code (\d+)} $log -> changes code]} {
        error "$origin: no rest summary line"
    }
    if {$changes == 0} {
        error "$origin: A and B did not change in the rest run"
    }
    return [dict create changes $changes code $code]
}

# Read how many pins took their activity from the run's dump
proc flow_reports::annotated {log origin} {
    if {![regexp {Annotated (\d+) pin activities} $log -> pins]} {
        error "$origin: no annotation count"
    }
    if {$pins == 0} {
        error "$origin: no pin took its activity from the dump"
    }
    return $pins
}

# Gather every figure of a run from its reports, results and logs
proc flow_reports::figures {folder results logs} {
    set path [file join $results 6_final.sdc]
    set figures [constraints [text $path] $path]

    set path [file join $folder 6_corners.rpt]
    set figures [dict merge $figures [slack [text $path] $path {slow fast}]]

    set path [file join $logs 5_2_route.log]
    set violations [routing [text $path] $path]
    set path [file join $folder 6_finish.rpt]
    incr violations [electrical [text $path] $path]
    dict set figures violations $violations

    set path [file join $folder 6_power_ck_ref_fast.rpt]
    dict set figures power_uw [power [text $path] $path]
    set path [file join $folder 6_power_flow_fast.rpt]
    dict set figures power_250mhz_uw [power [text $path] $path]
    return $figures
}
