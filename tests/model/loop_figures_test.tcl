# Loop model figure tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root model loop_figures.tcl]

set report_prefix "model figure tests"
source [file join $root tests lib report.tcl]

proc near {value expected} {
    return [expr {abs($value - $expected) < 1e-9}]
}

proc case_path {name} {
    global root
    return [file join $root tests cases model_wave_$name.spice]
}

# Measure the known waveform
set wave [loopfig::read [case_path good]]
set droop [loopfig::droop $wave 1e-6 0.9e-6 3e-6]
report droop [expr {[near [dict get $droop droop_v] 0.15] && [near [dict get $droop at] 1.05e-6]}] $droop
set ripple [loopfig::peak_to_peak $wave 4e-6 6e-6]
report ripple [near $ripple 0.02] $ripple
set mean [loopfig::mean $wave 4e-6 6e-6]
report mean [expr {abs($mean - 1.40) < 1e-3}] $mean

# Settle into 2 % after the edge, from inside the band at a later edge, and never into 0.5 %
set settle [loopfig::settle $wave 1e-6 0.02 5e-6 6e-6]
report settle [expr {abs($settle - 0.45332e-6) < 1e-10}] $settle
set settle [loopfig::settle $wave 3.5e-6 0.02 5e-6 6e-6]
report "settle inside" [expr {$settle == 0.0}] $settle
set settle [loopfig::settle $wave 1e-6 0.005 5e-6 6e-6]
report "settle never" [expr {abs($settle - 5e-6) < 1e-12}] $settle

# Pick the worst in both orders
set first [loopfig::worst {0.100 0.131 0.550 0.148}]
set second [loopfig::worst {0.550 0.148 0.100 0.131}]
report worst [expr {$first eq {0.550 0.148} && $second eq {0.550 0.148}}] "$first, $second"

# Time the events of a step, with changes before the edge ignored and moves up and down
proc case_file {name} {
    global root
    return [file join $root tests cases model_$name.txt]
}
set beat [loopfig::read [case_file beat_good]]
set events [loopfig::step_events $beat [loopfig::read [case_file code_good]] 1e-6 1.12e-6]
report events [expr {abs([dict get $events first_change_ns] - 37.2) < 0.01
                     && abs([dict get $events first_move_ns] - 51.2) < 0.01
                     && abs([dict get $events minimum_ns] - 120.0) < 0.01}] $events
set events [loopfig::step_events $beat [loopfig::read [case_file code_down]] 1e-6 1.083e-6]
report move_down [expr {abs([dict get $events first_move_ns] - 44.8) < 0.01
                        && abs([dict get $events minimum_ns] - 83.0) < 0.01}] $events

# Expect every broken input to fail
foreach {name script expected} {
    missing  {loopfig::read [case_path absent]}                 "waveform missing"
    garbled  {loopfig::read [case_path garbled]}                "garbled point"
    backwards {loopfig::read [case_path backwards]}             "does not rise"
    empty    {loopfig::read [case_path empty]}                  "fewer than two points"
    window   {loopfig::peak_to_peak $wave 7e-6 8e-6}            "no point between"
    late_edge {loopfig::settle $wave 7e-6 0.02 5e-6 6e-6}       "no point after the edge"
    no_final {loopfig::settle $wave 1e-6 0.02 7e-6 8e-6}        "no point between"
    no_phase {loopfig::worst {}}                                "no figures"
    text     {loopfig::worst {0.1 0.12 0.2 abc}}                "not a number"
    held     {loopfig::first_change [loopfig::read [case_file beat_held]] 1e-6} "no change after"
    late     {loopfig::first_change [loopfig::read [case_file beat_late]] 1e-6} "no point at or before"
} {
    set ok [expr {[catch $script message] == 1}]
    report $name [expr {$ok && [string match *$expected* $message]}] $message
}

report_summary
