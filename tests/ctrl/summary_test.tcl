# Summary parser tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches ctrl.tcl]

set report_prefix "summary parser"
source [file join $root tests lib report.tcl]

proc case_log {name} {
    set path [file join $::root tests cases ctrl_$name.log]
    return [list $name [read_log $path]]
}

# Expect the three summary lines
proc expect_lines {name verilator icarus reset expected} {
    if {[catch {
        summarise [concat [case_log $verilator] [case_log $icarus]] [case_log $reset]
    } result]} {
        report $name 0 "error $result"
        return
    }
    report $name [expr {$result eq $expected}] "got {$result}"
}

# Expect an error that matches a pattern
proc expect_error {name verilator icarus reset pattern} {
    set status [catch {
        summarise [concat [case_log $verilator] [case_log $icarus]] [case_log $reset]
    } result]
    report $name [expr {$status && [string match $pattern $result]}] "got {$result}"
}

puts "summary parser tests"

expect_lines good good_verilator good_icarus good_reset \
    {{failures = 0} {checks = 28940} {reset_unknowns = 0}}
expect_lines split_failing_second split_clean split_failing good_reset \
    {{failures = 2} {checks = 28938} {reset_unknowns = 0}}
expect_lines split_failing_first split_failing split_clean good_reset \
    {{failures = 2} {checks = 28938} {reset_unknowns = 0}}

expect_error garbled good_verilator garbled good_reset "garbled:*garbled summary line*"
expect_error garbled_first garbled good_icarus good_reset "garbled:*garbled summary line*"
expect_error truncated good_verilator truncated good_reset "truncated:*no \"failures = N\" line"
expect_error duplicate duplicate good_icarus good_reset "duplicate:*2 \"failures\" lines"
expect_error no_checks good_verilator no_checks good_reset "no_checks:*no checks ran"
expect_error reset_missing good_verilator good_icarus reset_missing \
    "reset_missing:*no \"reset_unknowns = N\" line"
expect_error absent good_verilator absent good_reset "*ctrl_absent.log: log missing"

# Sum a sweep folder, or expect its error
proc expect_sweep {name folder expected} {
    if {[catch {
        summarise [bench_logs [file join $::root tests cases ctrl_$folder]] [case_log good_reset]
    } result]} {
        report $name 0 "error $result"
        return
    }
    report $name [expr {$result eq $expected}] "got {$result}"
}

proc expect_sweep_error {name folder pattern} {
    set status [catch {
        summarise [bench_logs [file join $::root tests cases ctrl_$folder]] [case_log good_reset]
    } result]
    report $name [expr {$status && [string match $pattern $result]}] "got {$result}"
}

expect_sweep sweep sweep {{failures = 2} {checks = 128224} {reset_unknowns = 0}}
expect_sweep_error sweep_partial sweep_partial "*ctrl_sweep_partial/kp0/icarus.log: log missing"
expect_sweep_error sweep_unswept sweep_unswept "*ctrl_sweep_unswept: no KP sweep logs"

report_summary
