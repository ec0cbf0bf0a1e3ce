# Beat reading and rest phase report tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches measure rest_phase.tcl]
set work [file join $root build tests beat]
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

# Write rings with known phases as a wrdata table
# The REF clock runs at f_ref from phase 0, tap0 at f_out from offset (in cycles), tap2 lags
# tap0 by 0.2 cycle, both at 50 % duty. A and B take the taps' values 0.3 ns after each REF
# rising edge, as the samplers do.
proc write_rings {path f_ref f_out offset stop} {
    set vdd 1.8
    set step 10e-12
    set edges {}
    for {set k 1} {$k / $f_ref < $stop} {incr k} { lappend edges [expr {double($k) / $f_ref}] }
    set channel [open $path w]
    puts $channel " time v(xdut.ck_ref) v(xdut.xcore.tap0) v(xdut.xcore.tap2) v(xdut.a) v(xdut.b)"
    set bit_a 0.0
    set bit_b 0.0
    set next 0
    set count [expr {int($stop / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set clock [expr {$vdd / 2 * (1 + tanh(20 * sin(2 * 3.141592653589793 * $f_ref * $t)))}]
        set out [expr {$f_out * $t + $offset}]
        set tap0 [expr {$vdd / 2 * (1 + tanh(20 * sin(2 * 3.141592653589793 * $out)))}]
        set tap2 [expr {$vdd / 2 * (1 + tanh(20 * sin(2 * 3.141592653589793 * ($out - 0.2))))}]
        while {$next < [llength $edges] && $t >= [lindex $edges $next] + 0.3e-9} {
            set sampled [expr {$f_out * [lindex $edges $next] + $offset}]
            set phase [expr {$sampled - floor($sampled)}]
            set bit_a [expr {$phase < 0.5 ? $vdd : 0.0}]
            set bit_b [expr {($phase >= 0.2 && $phase < 0.7) ? $vdd : 0.0}]
            incr next
        }
        puts $channel [format "%.6e %.5f %.5f %.5f %.5f %.5f" $t $clock $tap0 $tap2 $bit_a $bit_b]
    }
    close $channel
}

# Known phase at each REF edge
proc known_phase {t f_out offset} {
    set value [expr {$f_out * $t + $offset}]
    return [expr {$value - floor($value)}]
}

# Read the rings of a slow OUT ring: phases, boundaries and states
puts "beat tests: OUT ring 2 % slow"
set f_ref 150e6
set f_out [expr {0.98 * $f_ref}]
write_rings $work/slow.dat $f_ref $f_out 0.37 400e-9
set samples [beat::samples [place::read_waves $work/slow.dat] 0.9]
set worst_phase 0.0
set worst_bound 0.0
set state_misses 0
foreach sample $samples {
    set expected [known_phase [dict get $sample time] $f_out 0.37]
    set error [expr {abs([place::near [expr {[dict get $sample phase] - $expected}] 0.0])}]
    set worst_phase [expr {max($worst_phase, $error)}]
    foreach bound [dict get $sample bounds] known {0.2 0.5 0.7} {
        set worst_bound [expr {max($worst_bound, abs($bound - $known))}]
    }
    set state [dict get $sample state]
    if {$state ne "" && $state ne [beat::state_of $expected {0.2 0.5 0.7}]} {
        # Phases within 0.005 of a boundary may read either way
        set near_bound 0
        foreach bound {0.0 0.2 0.5 0.7 1.0} {
            if {abs($expected - $bound) < 0.005} { set near_bound 1 }
        }
        if {!$near_bound} { incr state_misses }
    }
}
check "slow phase" [expr {[llength $samples] > 50 && $worst_phase < 1e-3}] $worst_phase
check "slow bounds" [expr {$worst_bound < 1e-3}] $worst_bound
check "slow states" [expr {$state_misses == 0}] $state_misses

# Direction and drift: a slow OUT ring reads up, with the rate f_out - f_ref
set history [beat::history $samples]
set kinds [lsort -unique [lmap change [dict get $history changes] { lindex $change 3 }]]
check "slow changes up" [expr {$kinds eq "up" && [dict get $history rising] == 1}] $kinds
lassign [beat::drift [lrange $samples end-20 end] [dict get [lindex $samples end] time]] rate
check "slow rate" [expr {abs($rate - ($f_out - $f_ref)) < 0.01 * abs($f_out - $f_ref)}] $rate
set first [lindex [dict get $history changes] 0]
check "slow first change" [expr {[lindex $first 1] ne [lindex $first 2]}] $first

# A fast OUT ring reads down, with a reversal from the controller's starting direction
puts "beat tests: OUT ring 2 % fast"
set f_fast [expr {1.02 * $f_ref}]
write_rings $work/fast.dat $f_ref $f_fast 0.37 400e-9
set samples [beat::samples [place::read_waves $work/fast.dat] 0.9]
set history [beat::history $samples]
set kinds [lsort -unique [lmap change [dict get $history changes] { lindex $change 3 }]]
check "fast changes down" [expr {$kinds eq "down" && [dict get $history rising] == 0}] $kinds
check "fast reversal" [expr {[dict get $history reversal_seen] == 1}]
lassign [beat::drift [lrange $samples end-20 end] [dict get [lindex $samples end] time]] rate
check "fast rate" [expr {abs($rate - ($f_fast - $f_ref)) < 0.01 * abs($f_fast - $f_ref)}] $rate

# Track the phase on to a later time at the fitted rate, both ways of the drift
puts "beat tests: phase track"
foreach {name rings f_track} [list slow $work/slow.dat $f_out fast $work/fast.dat $f_fast] {
    set samples [beat::samples [place::read_waves $rings] 0.9]
    set now [expr {[dict get [lindex $samples end] time] + 20e-9}]
    lassign [place::track $samples 0.0 $now 150e-9] phase rate period count
    set expected [known_phase $now $f_track 0.37]
    set error [expr {abs([place::near [expr {$phase - $expected}] 0.0])}]
    check "$name track phase" [expr {$error < 2e-3}] "$phase against $expected"
    check "$name track rate" [expr {abs($rate - ($f_track - $f_ref)) < 0.01 * abs($f_track - $f_ref)}] $rate
    check "$name track period" [expr {abs($period * $f_ref - 1.0) < 1e-3}] $period
}

# Report at a known phase: the state, direction, cycles since the change and position
puts "beat tests: report"
place::start $work/report.state $work/report.ctl phase 2 earliest 1e-6 latest 2e-6 level 0.9 \
    rise 0.5e-6 amount 7e-3
set state [place::load $work/report.state]
dict set state regime turning
place::save $work/report.state $state
place::report $work/report.state $work/slow.dat $work/report.ctl
set channel [open $work/report.ctl]
set control [read $channel]
close $channel
set last [lindex [beat::samples [place::read_waves $work/slow.dat] 0.9] end]
set expected [known_phase [dict get $last time] $f_out 0.37]
set expected_state [beat::state_of $expected {0.2 0.5 0.7}]
check "report state" [string match "*set held_state = \"$expected_state\"*" $control] $expected_state
check "report direction" [string match {*set held_direction = "up"*} $control]
regexp {let held_position = (\S+)} $control -> position
lassign [place::span [place::boundaries {0.2 0.5 0.7}] [dict get $beat::positions $expected_state]] low high
set known [expr {($expected - $low) / ($high - $low)}]
check "report position" [expr {abs($position - $known) < 0.01}] "$position against $known"

# Phase names, both orders of the direction bit
check "phase names" [expr {[place::phase 2] eq {11 up} && [place::phase 5] eq {01 down}}]

# Garbled inputs must fail
puts "beat tests: garbled inputs"
foreach {name file} {
    "no header" beat_no_header.dat
    "missing tap" beat_missing_tap.dat
    "bad number" beat_bad_number.dat
    "short row" beat_short_row.dat
} {
    set failed_read [catch {place::read_waves [file join $cases $file]} message]
    check "garbled $name" $failed_read $message
}
check "taps out of order" [catch {place::boundaries {0.5 0.2 0.7}}]
check "no phase 8" [catch {place::phase 8}]
check "no phase text" [catch {place::phase up}]

puts "beat tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
