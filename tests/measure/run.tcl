# Measurement script tests

# Run every test deck from the project root, where the decks find benches/measure
set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
if {[auto_execok ngspice] eq ""} {
    puts stderr "measure tests: ngspice is not installed"
    exit 1
}

set passed 0
set failed 0
foreach deck [lsort [glob tests/measure/*.sp]] {
    set name [file rootname [file tail $deck]]
    # Keep the output when ngspice exits non-zero too
    catch {exec ngspice -b $deck 2>@1} output
    set checks [regexp -all -line {^check .* = pass$} $output]
    set misses [regexp -all -line {^check .* = fail} $output]
    set errors [regexp -all -line {^Error} $output]

    # Expect garbled inputs to stop the measurement
    if {[string match *_garbled $name]} {
        set ok [expr {$errors > 0 && $checks == 0}]
    } else {
        set ok [expr {$checks > 0 && $misses == 0 && $errors == 0}]
    }
    if {$ok} {
        incr passed
        puts "measure tests: $name passed"
    } else {
        incr failed
        puts "measure tests: $name FAILED ($checks passed checks, $misses failed checks, $errors errors)"
        foreach line [split $output \n] {
            if {[regexp {^(check|Error)} $line]} { puts "    $line" }
        }
    }
}
# Run the Tcl tests of the beat reading
foreach script [lsort [glob tests/measure/*_test.tcl]] {
    set name [file rootname [file tail $script]]
    set status [catch {exec tclsh $script 2>@1} output]
    set misses [regexp -all -line {^check .* = fail} $output]
    set checks [regexp -all -line {^check .* = pass$} $output]
    if {$status == 0 && $misses == 0 && $checks > 0} {
        incr passed
        puts "measure tests: $name passed ($checks checks)"
    } else {
        incr failed
        puts "measure tests: $name FAILED ($checks passed checks, $misses failed checks)"
        foreach line [split $output \n] {
            if {[regexp {^check .* = fail|error|Error} $line]} { puts "    $line" }
        }
    }
}
puts "measure tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
