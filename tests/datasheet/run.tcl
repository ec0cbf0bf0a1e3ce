# Datasheet script tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
set work [file join $root build tests datasheet]
file mkdir $work

set report_prefix "datasheet tests"
source [file join $root tests lib report.tcl]

proc run_script {script args} {
    global root
    set status [catch {exec tclsh [file join $root scripts $script] {*}$args 2>@1} output]
    return [list $status $output]
}

proc slurp {path} {
    if {![file exists $path]} {
        return ""
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Name the first line where two texts part, for the failure message
proc first_difference {text expected} {
    set lines [split $text \n]
    set wanted [split $expected \n]
    for {set index 0} {$index < max([llength $lines], [llength $wanted])} {incr index} {
        if {[lindex $lines $index] ne [lindex $wanted $index]} {
            return "line [expr {$index + 1}] is \"[lindex $lines $index]\", expected \"[lindex $wanted $index]\""
        }
    }
    return ""
}

# Run the table with a README copy of the named case
proc run_readme {name report readme} {
    global cases work
    set copy [file join $work $name.md]
    file copy -force [file join $cases $readme] $copy
    file delete -force [file join $work $name.rst]
    set result [run_script datasheet_table.tcl [file join $cases $report] "test run" \
                    [file join $work $name.rst] -readme $copy \
                    [file join $cases datasheet_readme.limits.toml] [file join $cases datasheet_readme_own.toml]]
    return [concat $result [list [slurp $copy]]]
}

# Read a known report into the table
set table [file join $work good.rst]
lassign [run_script datasheet_table.tcl [file join $cases datasheet_report_good.json] "test run" \
             $table [file join $cases datasheet_rows.toml]] status output
set text ""
if {[file exists $table]} {
    set handle [open $table]
    set text [read $handle]
    close $handle
}
report table_good [expr {$status == 0
    && [string match "*- ripple_5ma\n*- at most 0.025 V\n*- 0.0125 V\n*- ff\n*- met\n*" $text]
    && [string match "*- kvco\n*- at least 250 MHz/V\n*- 230.4 MHz/V\n*- ss temp=85\n*- missed\n*" $text]
    && [string match "*- efficiency_8ma\n*- reported\n*- 94.81 %\n*" $text]
    && [string match "*- vco_offset_untrimmed\n*- VCO pair offset before trim, one sigma over the mismatch samples, reported\n*- reported\n*- 40.7 mV\n*- tt, one sigma over 20 samples\n*" $text]
    && [string match "*- flow_setup_slack\n*- at least 0 ns\n*- -9.836 ns\n*- slow and fast libraries\n*- missed\n*" $text]
    && [string match "*- flow_setup_slack_fast\n*- at least 0 ns\n*- 0.09 ns\n*- fast library\n*- met\n*" $text]
    && [string match "*report.json of test run*" $text]}] $output

# Expect a statistic that the table does not know to fail
lassign [run_script datasheet_table.tcl [file join $cases datasheet_report_good.json] "test run" \
             [file join $work bad_statistic.rst] [file join $cases datasheet_rows_bad_statistic.toml]] status output
report table_bad_statistic [expr {$status != 0 && [string match "*unknown statistic median*" $output]}] $output

# Expect broken reports to fail
foreach {name expected} {
    missing "is missing"
    garbled "datasheet_report_garbled.json"
    no_spec "has no spec check"
    short "row kvco has no item"
} {
    lassign [run_script datasheet_table.tcl [file join $cases datasheet_report_$name.json] "test run" \
                 [file join $work $name.rst] [file join $cases datasheet_rows.toml]] status output
    report table_$name [expr {$status != 0 && [string match *$expected* $output]}] $output
}

# Rewrite a README's block from a known report, twice
set expected [slurp [file join $cases datasheet_readme_expected.md]]
lassign [run_readme readme_good datasheet_report_readme.json datasheet_readme.md] status output text
report readme_good [expr {$status == 0 && $text eq $expected}] "$output [first_difference $text $expected]"
lassign [run_script datasheet_table.tcl [file join $cases datasheet_report_readme.json] "test run" \
             [file join $work readme_again.rst] -readme [file join $work readme_good.md] \
             [file join $cases datasheet_readme.limits.toml] [file join $cases datasheet_readme_own.toml]] status output
set text [slurp [file join $work readme_good.md]]
report readme_again [expr {$status == 0 && $text eq $expected}] "$output [first_difference $text $expected]"

# Pick the worst model error whether it comes first or last
set first_line "| model_droop_error | Model droop against the transistor droop, relative, worst corner | at most 0.2 | 0.1319 | ff | met | model, loadstep | model against extracted layout |"
set last_line "| model_droop_error | Model droop against the transistor droop, relative, worst corner | at most 0.2 | 0.2311 | tt | missed | model, loadstep | model against extracted layout |"
lassign [run_readme readme_worst_first datasheet_report_readme.json datasheet_readme.md] status output text
report readme_worst_first [expr {$status == 0 && $first_line in [split $text \n]}] $output
lassign [run_readme readme_worst_last datasheet_report_worst_last.json datasheet_readme.md] status output text
report readme_worst_last [expr {$status == 0 && $last_line in [split $text \n]}] $output

# Expect a broken README or report to fail and leave both outputs alone
foreach {name report readme expected} {
    no_begin datasheet_report_readme.json datasheet_readme_no_begin.md "has no line \"<!-- results:"
    no_end datasheet_report_readme.json datasheet_readme_no_end.md "has no line \"<!-- end of results -->\" after"
    no_spec datasheet_report_no_spec.json datasheet_readme.md "has no spec check"
    garbled datasheet_report_garbled.json datasheet_readme.md "datasheet_report_garbled.json"
} {
    lassign [run_readme readme_$name $report $readme] status output text
    set untouched [expr {$text eq [slurp [file join $cases $readme]]
                         && ![file exists [file join $work readme_$name.rst]]}]
    report readme_$name [expr {$status != 0 && [string match *$expected* $output] && $untouched}] $output
}

# Expect a missing run and a garbled waveform to fail
lassign [run_script datasheet_plots.tcl [file join $cases datasheet_run_missing] \
             [file join $cases datasheet_run_missing] $work] status output
report plots_missing [expr {$status != 0 && [string match "*datasheet_vout.dat is missing*" $output]}] $output
lassign [run_script datasheet_plots.tcl [file join $cases datasheet_run_garbled] \
             [file join $cases datasheet_run_garbled] $work] status output
report plots_garbled [expr {$status != 0 && [string match "*unreadable line*nan-ish*" $output]}] $output

report_summary
