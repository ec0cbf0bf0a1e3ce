# Switch unit measurement tests at low VOUT

set root [file normalize [file join [file dirname [info script]] .. ..]]
if {[auto_execok ngspice] eq ""} {
    puts stderr "unit low tests: ngspice is not installed"
    exit 1
}
source [file join $root benches lib figures.tcl]

set report_prefix "unit low tests"
source [file join $root tests lib report.tcl]

# Run the decks with the settings that signoff gives the benches
set work [file join $root build tests model unit_low]
file mkdir $work
set channel [open [file join $work .spiceinit] w]
puts $channel "set num_threads=1"
puts $channel "set ngbehavior=hsa"
puts $channel "setcs sourcepath = ( \$sourcepath '$root' )"
close $channel
cd $work

# Run one deck, with its exit status and output
proc run_deck {name} {
    global root
    set deck [file join $root tests cases unit_low_$name.sp]
    set status 0
    if {[catch {exec ngspice -b $deck 2>@1} output options]} {
        set status 1
    }
    return [list $status $output]
}

# Read the known answers
foreach {name expected} {known 3.0 other 4.2} {
    lassign [run_deck $name] status output
    set ok [expr {$status == 0 && ![catch {figures::read $output unit_r_low_kohm} figures]}]
    if {$ok} {
        set value [dict get $figures unit_r_low_kohm]
        set ok [expr {abs($value - $expected) < 0.01}]
    }
    report $name $ok [lindex [regexp -inline -line {^unit_r_low_kohm.*$|^Error.*$} $output] 0]
}

# Expect a missing vector and a dead segment to stop ngspice before any figure
foreach {name expected} {missing "figures found 01" open "no current"} {
    lassign [run_deck $name] status output
    set printed [regexp -line {^unit_r_low_kohm = } $output]
    report $name [expr {$status != 0 && !$printed && [string first $expected $output] >= 0}] \
        "exit $status, [lindex [regexp -inline -line {^Error.*$} $output] 0]"
}

report_summary
