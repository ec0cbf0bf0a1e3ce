# Figure reader tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches lib figures.tcl]

set report_prefix "figure tests"
source [file join $root tests lib report.tcl]

proc case_text {name} {
    global root
    set handle [open [file join $root tests cases figures_$name.log]]
    set text [read $handle]
    close $handle
    return $text
}

# Read known values, ignoring measure lines and other names
set figures [figures::read [case_text good] {f0_mhz kvco_mhz_per_v unit_r_kohm}]
report good [expr {[dict get $figures f0_mhz] == 167.88 && [dict get $figures kvco_mhz_per_v] == 407.68
                   && [dict get $figures unit_r_kohm] == 2.291}] $figures

# Expect every broken log to fail
foreach {name expected} {
    missing "was not printed"
    twice "printed twice"
    garbled "not a finite number"
    nan "not a finite number"
} {
    set ok [expr {[catch {figures::read [case_text $name] {f0_mhz kvco_mhz_per_v}} message] == 1}]
    report $name [expr {$ok && [string match *$expected* $message]}] $message
}

report_summary
