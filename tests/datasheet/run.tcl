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
    && [string match "*report.json of test run*" $text]}] $output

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

# Expect a missing run and a garbled waveform to fail
lassign [run_script datasheet_plots.tcl [file join $cases datasheet_run_missing] \
             [file join $cases datasheet_run_missing] $work] status output
report plots_missing [expr {$status != 0 && [string match "*datasheet_vout.dat is missing*" $output]}] $output
lassign [run_script datasheet_plots.tcl [file join $cases datasheet_run_garbled] \
             [file join $cases datasheet_run_garbled] $work] status output
report plots_garbled [expr {$status != 0 && [string match "*unreadable line*nan-ish*" $output]}] $output

report_summary
