# Loop model rest phase tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root model loop_runs.tcl]

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "model placement tests: $tool is not installed"
        exit 1
    }
}

set report_prefix "model placement tests"
source [file join $root tests lib report.tcl]

proc case_path {name} {
    global root
    return [file join $root tests cases $name]
}

# Read the phases and presets of the load step bench at each supply, from a case and the bench
foreach {vdd phases preset} {1.62 {5 7} 21 1.98 {6 1} 7 1.80 {4 3} 9} {
    set settings [looprun::loadstep_settings [case_path loadstep_settings_good.sp] $vdd]
    report "settings at $vdd V" [expr {[dict get $settings phases] eq $phases
                                       && [dict get $settings preset] == $preset}] $settings
}
foreach {vdd preset} {1.62 21 1.98 7 1.80 9} {
    set code [looprun::preset_by_supply [case_path loadstep_settings_good.sp] $vdd]
    report "preset at $vdd V" [expr {$code == $preset}] $code
}
set settings [looprun::loadstep_settings [file join $root benches loadstep.sp] 1.62]
report "bench settings" [expr {[llength [dict get $settings phases]] == 2}] $settings

foreach {name script expected} {
    "no phases"   {looprun::loadstep_settings [case_path loadstep_settings_no_phases.sp] 1.98} "no rest phases"
    "split"       {looprun::loadstep_settings [case_path loadstep_settings_split.sp] 1.80}     "different levels"
    "no preset"   {looprun::loadstep_settings [case_path loadstep_settings_no_preset.sp] 1.80} "no preset_code"
    "no bench"    {looprun::loadstep_settings [case_path loadstep_absent.sp] 1.80}             "bench missing"
    "one preset"  {looprun::preset_by_supply [case_path loadstep_settings_no_preset.sp] 1.80}  "no preset_code"
    "bad phase"   {looprun::phase_name 8}                                                      "no rest phase"
} {
    set ok [expr {[catch $script message] == 1}]
    report $name [expr {$ok && [string match *$expected* $message]}] $message
}

# Block figures of the slow corner, with taps away from 50 % so that a swapped edge shows
set block {+vdd=1.62 +f0=94.6e6 +kvco=260e6 +fmin_ratio=0.74 +fmax_ratio=1.17 +ratio_low=0.74
           +v_ratio_low=1.25 +ratio_high=1.17 +v_ratio_high=1.55 +duty0=0.46 +duty2=0.53
           +spacing=0.18 +tau_sense=9.8e-9 +r_unit=2775 +r_unit_low=3578 +c_out=224e-12
           +iq=210e-6}
set work [file join $root build tests model placement]
file mkdir $work
set image [looprun::compile $work {}]

# Place every phase and read the state, direction and position at the step
foreach phase {0 1 2 3 4 5 6 7} {
    set name [looprun::phase_name $phase]
    lassign [split $name _] bits direction
    set wave [file join $work phase_$phase]
    set output [exec vvp -n $image {*}$block +phase=$phase +preset=12 +vout_start=1.40 \
                    +t_ramp_start=20e-9 +t_ramp_end=70e-9 +wave=$wave]
    set line [lindex [regexp -inline -line {^model: step at .*$} $output] 0]
    set ok [regexp {ab (\d\d), last change +(up|down), .* position ([0-9.]+), .* placed (\d)} \
                $line -> held moved position placed]
    report "place $name" [expr {$ok && $held eq $bits && $moved eq $direction
                                && abs($position - 0.8) < 0.02 && $placed == 1}] $line
}

# Measure a placed step, and expect a bad phase to stop the model
set result [looprun::placed_step $work $image $block 3 12]
report "placed step" [expr {[dict get $result name] eq "11_down" && [dict get $result placed] == 1
                            && [dict get $result droop_v] > 0.05 && [dict get $result droop_v] < 0.6
                            && [dict get $result step_at] >= 0.8e-6}] $result
set ok [expr {[catch {looprun::placed_step $work $image $block 8 12} message] == 1}]
report "phase out of range" [expr {$ok && [string match "*no rest phase*" $message]}] $message
set ok [expr {[catch {exec vvp -n $image {*}$block +phase=8} message] == 1}]
report "model refuses a phase out of range" [expr {$ok && [string match "*no rest phase 8*" $message]}] $message

# Expect a ring point below the KVCO points to stop the model
set ok [expr {[catch {exec vvp -n $image +ratio_high=1.02 {*}$block +t_stop=0.1e-6} message] == 1}]
report "model refuses ring points out of order" \
    [expr {$ok && [string match "*ring points out of order at 1.550 V*" $message]}] $message

report_summary
