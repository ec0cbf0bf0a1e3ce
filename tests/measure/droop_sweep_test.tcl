# Droop sweep table tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches measure droop_sweep.tcl]
set work [file join $root build tests droop_sweep]
file delete -force $work
file mkdir $work
set cases [file join $root tests cases]

set passed 0
set failed 0
proc check {name ok {detail ""}} {
    if {$ok} {
        incr ::passed
        puts "check $name = pass"
    } else {
        incr ::failed
        puts "check $name = fail $detail"
    }
}

# Write one run folder from a case log, with the phase's names filled in
proc write_run {out corner index case droop} {
    lassign [place::phase $index] state direction
    set folder [file join $out spec loadstep ${corner}_phase_index_$index.0]
    file mkdir $folder
    set channel [open [file join $::cases $case]]
    set text [read $channel]
    close $channel
    set text [string map [list @NAME@ ${state}_$direction @STATE@ $state \
        @DIRECTION@ $direction @DROOP@ $droop] $text]
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

# Read a good run, a failed one, one without its droop and a missing one
puts "droop sweep tests: run logs"
set good [sweep::read_run [write_run $work tt 2 sweep_good.log 0.1875] 2]
check "good droop" [expr {[dict get $good ok] && abs([dict get $good droop] - 0.1875) < 1e-9}] $good
check "good held" [expr {[dict get $good held] eq "11 up, 7 cycles, 0.83"}] [dict get $good held]
check "good cpu" [expr {[dict get $good cpu] == 95.5}] [dict get $good cpu]
set outside [sweep::read_run [write_run $work tt 1 sweep_held_outside.log 0.2125] 1]
check "held outside its state" [expr {[dict get $outside held] eq "10 down, 7 cycles, -0.05"}] \
    [dict get $outside held]
set bad [sweep::read_run [write_run $work tt 3 sweep_failed.log 0] 3]
check "failed run" [expr {![dict get $bad ok] && [string match ngspice:* [dict get $bad reason]]}] $bad
set partial [sweep::read_run [write_run $work tt 4 sweep_no_droop.log 0] 4]
check "run without droop" [expr {![dict get $partial ok]}] $partial
set missing [sweep::read_run [file join $work nowhere] 5]
check "missing run" [expr {![dict get $missing ok]}] $missing

# Worst two in both orders, skipping failures
puts "droop sweep tests: worst two"
proc run_of {name droop} { dict create name $name ok 1 droop $droop placed 1 held "" cpu "" }
set runs [list [run_of 10_up 0.150] [run_of 11_up 0.190] [dict create name 01_up ok 0 reason x] \
    [run_of 01_down 0.170] [run_of 00_up 0.120]]
check "worst two" [expr {[sweep::worst_two $runs] eq {11_up 01_down}}] [sweep::worst_two $runs]
check "worst two reversed" [expr {[sweep::worst_two [lreverse $runs]] eq {11_up 01_down}}] \
    [sweep::worst_two [lreverse $runs]]

# Whole table with a failure in it, and a page without markers
puts "droop sweep tests: table"
set out [file join $work sweep]
foreach corner {tt ss ff} {
    for {set index 0} {$index < 8} {incr index} {
        if {$corner eq "ss" && $index == 6} {
            write_run $out $corner $index sweep_failed.log 0
        } else {
            write_run $out $corner $index sweep_good.log [expr {0.15 + 0.005 * $index}]
        }
    }
}
set page [file join $work page.rst]
set channel [open $page w]
puts $channel "Title\n=====\n\n.. sweep table start\n\nold\n\n.. sweep table end\n\nAfter."
close $channel
set status [catch {exec tclsh [file join $root benches measure droop_sweep.tcl] $out $page "test run"} output]
set channel [open $page]
set text [read $channel]
close $channel
check "table written" [expr {$status == 0 && [string match "*Run: test run.*" $text]}] $output
check "table keeps failure" [string match "*failed: ngspice: rest phase placement failed*" $text]
check "table worst two" [string match "*- 00_down, 00_up*" $text]
check "table keeps the rest" [expr {[string match "*After.*" $text] && ![string match "*old*" $text]}]
set bare [file join $work bare.rst]
set channel [open $bare w]
puts $channel "No markers here."
close $channel
check "page without markers" [catch {exec tclsh [file join $root benches measure droop_sweep.tcl] $out $bare "test run"}]

puts "droop sweep tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
