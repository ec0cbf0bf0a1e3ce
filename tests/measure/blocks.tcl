# Block measurement tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
if {[auto_execok ngspice] eq ""} {
    puts stderr "block measure tests: ngspice is not installed"
    exit 1
}

# Run the decks with the settings that signoff gives the benches, since hsa mode reads some
# lines differently. The decks find benches/measure through the source path.
set work [file join $root build tests measure blocks]
file mkdir $work
set channel [open [file join $work .spiceinit] w]
puts $channel "set num_threads=1"
puts $channel "set ngbehavior=hsa"
puts $channel "set numdgt=10"
puts $channel "setcs sourcepath = ( \$sourcepath '$root' )"
close $channel
cd $work

# Run one deck and judge it
proc run_deck {deck} {
    set name [file rootname [file tail $deck]]
    set status 0
    if {[catch {exec ngspice -b $deck 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : -1}]
    }
    set checks [regexp -all -line {^check .* = pass$} $output]
    set misses [regexp -all -line {^check .* = fail} $output]
    set errors [regexp -all -line {^Error} $output]
    set figures [regexp -all -line {^[a-z_0-9]+ = \S} $output]

    # Expect garbled inputs to stop ngspice before any figure, with the message that the deck names
    if {[string match *_garbled* $name]} {
        set channel [open $deck]
        set expected [lindex [regexp -inline -line {^\* expect (.*\S)} [read $channel]] 1]
        close $channel
        set said [expr {$expected ne "" && [string first $expected $output] >= 0}]
        set ok [expr {$status != 0 && $said && $checks == 0 && $figures == 0}]
        set summary "exit $status, $figures figures printed"
        if {!$said} { append summary ", no \"$expected\"" }
    } else {
        set ok [expr {$status == 0 && $checks > 0 && $misses == 0 && $errors == 0}]
        set summary "exit $status, $checks passed checks, $misses failed checks, $errors errors"
    }
    if {$ok} {
        puts "block measure tests: $name passed ($summary)"
    } else {
        puts "block measure tests: $name FAILED ($summary)"
        foreach line [split $output \n] {
            if {[regexp {^(check .* = fail|Error|[a-z_0-9]+ = )} $line]} { puts "    $line" }
        }
    }
    return $ok
}

set decks [lsort [glob -directory [file join $root tests measure blocks] *.sp]]
if {[llength $argv] > 0} {
    set decks [lmap name $argv {file join $root tests measure blocks $name.sp}]
}
set passed 0
set failed {}
foreach deck $decks {
    if {[run_deck $deck]} {
        incr passed
    } else {
        lappend failed [file rootname [file tail $deck]]
    }
}
puts "block measure tests: $passed passed, [llength $failed] failed"
if {[llength $failed] > 0} {
    puts "block measure tests: misses: [join $failed {, }]"
}
exit [expr {[llength $failed] > 0}]
