# Rest phase placement for the load step

# Called by a loop deck at each stop of its transient:
#   tclsh rest_phase.tcl start STATE CONTROL phase N earliest T latest T level V rise T amount I
#   tclsh rest_phase.tcl step STATE WAVES CONTROL
#   tclsh rest_phase.tcl report STATE WAVES CONTROL
# Phase N is 0 to 7: the state 10, 11, 01 or 00 by twos, entered up (even) or down (odd). The
# load step (source istep, amount I in a rise time T) starts between earliest and latest, once the
# beat is placed. WAVES is a wrdata table (wr_singlescale, wr_vecnames) of the REF clock, both
# taps and both sampler outputs. CONTROL is an ng_script that the deck sources: it alters the
# VREF source and the step, and sets next_stop, placing, ramp_at and the report's figures. Every
# failure exits non-zero and leaves no CONTROL, so the deck stops too.

source [file join [file dirname [info script]] beat.tcl]

namespace eval place {
    variable vectors {time v(xdut.ck_ref) v(xdut.xcore.tap0) v(xdut.xcore.tap2) v(xdut.a) v(xdut.b)}
    variable defaults {
        vref 1.40
        margin 0.05
        entry 0.02
        amplitude 0.03
        edge 1e-9
        settle 35e-9
        lag 10e-9
        window 150e-9
        trim_lead 60e-9
        poll 25e-9
        gain_guess -4.0e8
        gain_safe -5.2e8
        gain_f0 150e6
        pulse_max 40e-9
    }
}

# Read the waves into the names that beat::samples expects
proc place::read_waves {path} {
    variable vectors
    set raw [beat::read_table $path [lrange $vectors 1 end]]
    return [dict create time [dict get $raw time] clock [dict get $raw v(xdut.ck_ref)] \
        tap0 [dict get $raw v(xdut.xcore.tap0)] tap2 [dict get $raw v(xdut.xcore.tap2)] \
        a [dict get $raw v(xdut.a)] b [dict get $raw v(xdut.b)]]
}

# VREF offset at time t from the pulses
proc place::offset_at {state t} {
    set edge [dict get $state edge]
    set value 0.0
    foreach pulse [dict get $state pulses] {
        lassign $pulse start amplitude width
        set top [expr {$start + $edge}]
        set fall [expr {$top + $width}]
        set stop [expr {$fall + $edge}]
        if {$t <= $start || $t >= $stop} continue
        if {$t < $top} {
            set value [expr {$value + $amplitude * ($t - $start) / $edge}]
        } elseif {$t <= $fall} {
            set value [expr {$value + $amplitude}]
        } else {
            set value [expr {$value + $amplitude * ($stop - $t) / $edge}]
        }
    }
    return $value
}

# PWL points of the VREF source: every corner of the pulses
proc place::pwl {state} {
    set edge [dict get $state edge]
    set corners {0.0}
    foreach pulse [dict get $state pulses] {
        lassign $pulse start amplitude width
        lappend corners $start [expr {$start + $edge}] [expr {$start + $edge + $width}] \
            [expr {$start + 2 * $edge + $width}]
    }
    set points {}
    set last -1.0
    foreach t [lsort -real -unique $corners] {
        if {$t - $last < 1e-13} continue
        set value [expr {[dict get $state vref] + [place::offset_at $state $t]}]
        lappend points [format %.6e $t] [format %.6f $value]
        set last $t
    }
    return $points
}

# Boundaries of the four states as phases, in the controller's order 10, 11, 01, 00
proc place::boundaries {bounds} {
    lassign $bounds tap2_rise tap0_fall tap2_fall
    if {!(0.0 < $tap2_rise && $tap2_rise < $tap0_fall && $tap0_fall < $tap2_fall
          && $tap2_fall < 1.0)} {
        error "place: tap edges out of order: $bounds"
    }
    return [list 0.0 $tap2_rise $tap0_fall $tap2_fall 1.0]
}

# Lower and upper phase of state index k, wrapped into one turn
proc place::span {edges k} {
    set k [expr {$k & 3}]
    return [list [lindex $edges $k] [lindex $edges [expr {$k + 1}]]]
}

# Measure the phase track over the quiet samples before now
# Returns {phase rate period count}: the last sample's phase carried on to now at the rate
# fitted over the window (cycles per second), the mean REF period, and the number of quiet
# samples. Fewer than three fall back on the last four.
proc place::track {samples quiet now window} {
    set from [expr {max($quiet, $now - $window)}]
    set chosen [lmap sample $samples {
        expr {[dict get $sample time] >= $from ? $sample : [continue]}
    }]
    set quiet_count [llength $chosen]
    if {$quiet_count < 3} {
        set chosen [lrange $samples end-3 end]
    }
    set last [lindex $samples end]
    lassign [beat::drift $chosen $now] rate
    set phase [expr {[dict get $last phase] + $rate * ($now - [dict get $last time])}]
    set phase [expr {$phase - floor($phase)}]
    set periods [lmap sample $chosen { dict get $sample period }]
    set period [expr {[tcl::mathop::+ {*}$periods] / [llength $periods]}]
    return [list $phase $rate $period $quiet_count]
}

# Next leg of the path from state k_now to the target, as {kind boundary direction landing}
# kind is trim (no crossing) or cross. Phases are unwrapped around the present one by the caller.
proc place::next_leg {edges k_now rising target direction margin} {
    set s $target
    set up [expr {$direction eq "up"}]
    set offset [expr {($k_now - $s) & 3}]
    lassign [place::span $edges $s] low high
    set goal [expr {$high - $margin}]
    if {$offset == 0} {
        if {$rising == $up} {
            return [list trim {} {} $goal]
        }
        if {$up} {
            lassign [place::span $edges [expr {$s + 1}]] next_low next_high
            return [list cross $high down [expr {$high + 0.4 * ($next_high - $next_low)}]]
        }
        lassign [place::span $edges [expr {$s - 1}]] next_low next_high
        return [list cross $low up [expr {$low - 0.4 * ($next_high - $next_low)}]]
    }
    if {$up} {
        if {$offset == 1} {
            return [list cross $high up $goal]
        }
        if {$offset == 2} {
            lassign [place::span $edges [expr {$s + 2}]] far_low far_high
            lassign [place::span $edges [expr {$s + 1}]] next_low next_high
            return [list cross $far_low up [expr {0.5 * ($next_low + $next_high)}]]
        }
        return [list cross $low down [expr {0.5 * ($low + $high)}]]
    }
    if {$offset == 3} {
        return [list cross $low down $goal]
    }
    if {$offset == 2} {
        lassign [place::span $edges [expr {$s - 1}]] next_low next_high
        return [list cross $next_low down [expr {0.5 * ($next_low + $next_high)}]]
    }
    return [list cross $high up [expr {0.5 * ($low + $high)}]]
}

# Bring a landing phase of the state map next to the present phase
# State phases lie in [0, 1); the present phase is unwrapped. The landing is taken in the turn
# that puts it on the side of the move.
proc place::unwrap_landing {phase landing direction} {
    set base [expr {floor($phase)}]
    set value [expr {$base + $landing}]
    if {$direction eq "down"} {
        while {$value <= $phase} { set value [expr {$value + 1.0}] }
        while {$value - 1.0 > $phase} { set value [expr {$value - 1.0}] }
    } elseif {$direction eq "up"} {
        while {$value >= $phase} { set value [expr {$value - 1.0}] }
        while {$value + 1.0 < $phase} { set value [expr {$value + 1.0}] }
    } else {
        while {$value - $phase > 0.5} { set value [expr {$value - 1.0}] }
        while {$phase - $value > 0.5} { set value [expr {$value + 1.0}] }
    }
    return $value
}

# Add a pulse of the given area (volt seconds) that starts at start
proc place::add_pulse {state start area} {
    set edge [dict get $state edge]
    set amplitude [dict get $state amplitude]
    set width [expr {abs($area) / $amplitude - $edge}]
    if {$width > [dict get $state pulse_max]} {
        set width [dict get $state pulse_max]
    }
    if {$width < 0.0} {
        set amplitude [expr {abs($area) / $edge}]
        set width 0.0
    }
    if {$area < 0} { set amplitude [expr {-$amplitude}] }
    dict lappend state pulses [list $start $amplitude $width]
    return [list $state [expr {$start + 2 * $edge + $width}]]
}

# Write the deck's control script
proc place::write_control {path state next_stop placing extra} {
    set channel [open $path.part w]
    puts $channel "*ng_script"
    puts $channel "alter @vreference\[pwl\] = \[ [place::pwl $state] \]"
    puts $channel "alter @istep\[pwl\] = \[ [place::step_pwl $state] \]"
    puts $channel "let next_stop = [format %.6e $next_stop]"
    if {[dict get $state ramp_at] ne ""} {
        puts $channel "let ramp_at = [format %.6e [dict get $state ramp_at]]"
    }
    puts $channel "let placing = $placing"
    foreach line $extra { puts $channel $line }
    close $channel
    file rename -force $path.part $path
}

proc place::save {path state} {
    set channel [open $path.part w]
    puts $channel $state
    close $channel
    file rename -force $path.part $path
}

proc place::load {path} {
    set channel [open $path r]
    set state [read $channel]
    close $channel
    return $state
}

# Name of a phase index
proc place::phase {index} {
    if {![string is integer -strict $index] || $index < 0 || $index > 7} {
        error "no phase '$index'"
    }
    return [list [lindex {10 11 01 00} [expr {$index / 2}]] [lindex {up down} [expr {$index % 2}]]]
}

# Start: keep the target and the settings, and hold the step back
proc place::start {path control args} {
    variable defaults
    if {[llength $args] % 2} { error "settings come in pairs: $args" }
    set settings [dict create {*}$args]
    foreach key {phase earliest latest level rise amount} {
        if {![dict exists $settings $key]} { error "no $key given" }
    }
    foreach key {earliest latest level rise amount} {
        if {![string is double -strict [dict get $settings $key]]} {
            error "$key '[dict get $settings $key]' is not a number"
        }
    }
    set index [dict get $settings phase]
    if {[string is double -strict $index] && $index == round($index)} {
        set index [expr {int(round($index))}]
    }
    lassign [place::phase $index] target direction
    set state [dict merge $defaults $settings [dict create target $target direction $direction \
        stage measure regime {} gain {} gain_source none pulses {} quiet 0.0 rate {} \
        before {} ramp_at {}]]
    place::save $path $state
    place::write_control $control $state 0.0 1 [list "set phase_name = \"${target}_$direction\""]
}

# Cycles that the controller takes to time out in a state of this width
# The deadband holds above a beat period of 64 cycles, so a quarter of width w times out after
# 64 w cycles; two more cover the sampling.
proc place::rest_cycles {width} {
    return [expr {int(ceil(64.0 * $width)) + 2}]
}

# Wrap a phase to the turn nearest an expected one
proc place::near {value expected} {
    while {$value - $expected > 0.5} { set value [expr {$value - 1.0}] }
    while {$expected - $value > 0.5} { set value [expr {$value + 1.0}] }
    return $value
}

# Step source PWL: held back until the ramp is chosen
proc place::step_pwl {state} {
    set ramp_at [dict get $state ramp_at]
    if {$ramp_at eq ""} { set ramp_at 1.0 }
    set points [list 0 0 [format %.6e $ramp_at] 0 \
        [format %.6e [expr {$ramp_at + [dict get $state rise]}]] [dict get $state amount]]
    return $points
}

# One stop of the placement
proc place::step {path waves control} {
    set state [place::load $path]
    set data [place::read_waves $waves]
    set now [lindex [dict get $data time] end]
    set samples [beat::samples $data [dict get $state level]]
    set history [beat::history $samples]
    set settle [dict get $state settle]
    set edge [dict get $state edge]
    set lag [dict get $state lag]
    set earliest [dict get $state earliest]
    set latest [dict get $state latest]
    lassign [place::track $samples [dict get $state quiet] $now [dict get $state window]] \
        phase rate period count
    if {$count < 4 && [dict get $state rate] ne ""} {
        set rate [dict get $state rate]
    }
    dict set state rate $rate
    set edges [place::boundaries [dict get [lindex $samples end] bounds]]
    set k_now [dict get $beat::positions [dict get $history state]]
    set rising [dict get $history rising]
    set gain [dict get $state gain]

    # Scale the first guesses of the gain by the REF frequency, since KVCO follows f0
    set scale [expr {1.0 / ($period * [dict get $state gain_f0])}]
    set guess [expr {$scale * [dict get $state gain_guess]}]
    set safe [expr {$scale * [dict get $state gain_safe]}]
    set note [format "place: %.1f ns %s %s phase %.3f rate %+.2f MHz" [expr {$now * 1e9}] \
        [dict get $history state] [expr {$rising ? "up" : "down"}] $phase [expr {$rate / 1e6}]]

    # Learn the gain from the last pulse
    set before [dict get $state before]
    if {$before ne ""} {
        lassign $before time_before phase_before rate_before area
        set use [expr {$gain eq "" ? $guess : $gain}]
        set free [expr {$phase_before + $rate_before * ($now - $time_before)}]
        set moved [place::near [expr {$phase - $free}] [expr {$area * $use}]]
        if {abs($area * $use) > 0.04} {
            set learned [expr {$moved / $area}]
            if {$learned / $guess > 0.25 && $learned / $guess < 3.0} {
                set gain $learned
                dict set state gain $gain
                dict set state gain_source pulse
            }
        }
        dict set state before {}
    }

    # Tell a resting beat from one that turns on its own
    # Near one turn in 64 REF cycles the controller steps at most changes, so the beat keeps
    # turning, a kick along it would step the code, and the time of the step sets its phase. A
    # resting beat that starts to turn is timed from then on, and a turning beat that slows down
    # is moved leg by leg.
    set turning [expr {abs($rate * $period) > 0.5 / 64.0 && $count >= 5}]
    set slowed [expr {!$turning && $count >= 5 && [dict get $state regime] eq "turning"}]
    if {[dict get $state stage] eq "measure" || ($turning && [dict get $state regime] eq "resting")
        || $slowed} {
        dict set state regime [expr {$turning ? "turning" : "resting"}]
        dict set state stage [dict get $state regime]
        append note ", [dict get $state regime]"
    }
    set target [dict get $beat::positions [dict get $state target]]
    lassign [place::span $edges $target] low high
    set goal [expr {$high - [dict get $state margin] * ($high - $low) / 0.25}]
    set up [expr {[dict get $state direction] eq "up"}]

    if {[dict get $state regime] eq "turning"} {
        # Wait for the turning beat to bring the target, or kick it in from its neighbour
        # The state is taken from the phase here, since the samplers show it a cycle late.
        set k_phase [dict get $beat::positions [beat::state_of $phase [lrange $edges 1 3]]]
        set position [expr {($phase - $low) / ($high - $low)}]
        set neighbour [expr {($target + ($up ? 1 : -1)) & 3}]
        lassign [place::span $edges $neighbour] neighbour_low neighbour_high
        set neighbour_rest [expr {[place::rest_cycles [expr {$neighbour_high - $neighbour_low}]] \
            <= [dict get $history gap]}]
        set interval [dict get $state poll]
        set ramp_at ""
        set next_stop [expr {$now + $interval}]
        if {$now < $earliest - $interval} {
            set next_stop [expr {min($earliest - $interval, $now + 100e-9)}]
        } elseif {$now >= $latest} {
            set ramp_at [expr {$now + $edge}]
            append note ", out of time"
        } elseif {$k_phase == $target && $rising == $up} {
            # In the target state, entered the right way: step at the goal or on the way out
            if {$rate <= 0 || $phase >= $goal} {
                if {$position >= 0.55} {
                    set ramp_at [expr {max($earliest, $now + $edge)}]
                }
            } else {
                set hit [expr {$now + ($goal - $phase) / $rate}]
                if {$hit <= $now + $interval} {
                    set ramp_at [expr {max($earliest, $hit)}]
                } else {
                    set next_stop [expr {min($now + $interval, $hit - 10e-9)}]
                }
            }
        } elseif {$k_phase == $neighbour && ($rising != $up || $neighbour_rest)} {
            # Kick across into the target, then check where it landed
            set direction [expr {$up ? "up" : "down"}]
            set land [place::unwrap_landing $phase $goal $direction]
            set use [expr {$gain eq "" ? $guess : $gain}]
            set start [expr {max($now + $edge, $earliest - 40e-9)}]
            set finish [expr {$start + 20e-9}]
            foreach pass {1 2} {
                set free [expr {$phase + $rate * ($finish + 2 * $lag - $now)}]
                set area [expr {($land - $free) / $use}]
                lassign [place::add_pulse $state $start $area] planned finish
            }
            set state $planned
            dict set state before [list $now $phase $rate $area]
            dict set state kick_end [expr {$finish + $lag}]
            set next_stop [expr {$finish + 2 * $lag}]
            append note [format ", kick %+.3f cycle at %.1f ns" [expr {$land - $phase}] \
                [expr {$start * 1e9}]]
        }
        if {$ramp_at ne ""} {
            dict set state ramp_at $ramp_at
            dict set state stage placed
            place::save $path $state
            place::write_control $control $state $ramp_at 0 {}
            puts [format "%s, step at %.1f ns" $note [expr {$ramp_at * 1e9}]]
            return
        }
        set quiet [expr {$now - 60e-9}]
        if {[dict exists $state kick_end]} { set quiet [expr {max($quiet, [dict get $state kick_end])}] }
        dict set state quiet $quiet
        place::save $path $state
        place::write_control $control $state $next_stop 1 {}
        puts $note
        return
    }

    # Move a resting beat leg by leg
    lassign [place::next_leg $edges $k_now $rising $target [dict get $state direction] \
        [dict get $state margin]] kind boundary direction landing
    set last_change [dict get $history last_change]
    set residual [expr {$rate * ($lag + $edge)}]
    set use [expr {$gain eq "" ? $guess : $gain}]
    set late [expr {$now > $latest - 2.0 * [dict get $state trim_lead]}]

    if {$kind eq "trim" || $late} {
        # Step once the controller has timed out, trimming the phase just before
        set rest_time [expr {[place::rest_cycles [expr {$high - $low}]] * $period}]
        set ramp_at [expr {max($earliest, $now + [dict get $state trim_lead])}]
        if {$last_change ne ""} {
            set ramp_at [expr {max($ramp_at, $last_change + $rest_time + 20e-9)}]
        }
        set ramp_at [expr {max(min($ramp_at, $latest), $now + $edge)}]
        set trim_at [expr {$ramp_at - [dict get $state trim_lead]}]
        if {$now < $trim_at - 10e-9 && !$late} {
            set next_stop [expr {min($trim_at, $now + 120e-9)}]
            dict set state quiet 0.0
            place::save $path $state
            place::write_control $control $state $next_stop 1 {}
            puts [format "%s, in place, step at %.1f ns" $note [expr {$ramp_at * 1e9}]]
            return
        }
        if {$kind eq "trim"} {
            set aim [place::unwrap_landing $phase $landing none]
            set error [expr {$aim - ($phase + $rate * ($ramp_at - $now))}]
            if {abs($error) > 0.01} {
                lassign [place::add_pulse $state [expr {$now + $edge}] [expr {$error / $use}]] \
                    state finish
                append note [format ", trim %+.3f cycle" $error]
            }
        } else {
            append note ", out of time"
        }
        dict set state ramp_at $ramp_at
        dict set state stage placed
        place::save $path $state
        place::write_control $control $state $ramp_at 0 {}
        puts [format "%s, step at %.1f ns" $note [expr {$ramp_at * 1e9}]]
        return
    }

    # Wait for the timeout before a second change in the same direction
    set start [expr {$now + $edge}]
    if {$last_change ne "" && ($direction eq "up") == $rising} {
        lassign [place::span $edges $k_now] state_low state_high
        set ready [expr {$last_change + [place::rest_cycles [expr {$state_high - $state_low}]] * $period}]
        if {$ready > $start} { set start $ready }
    }
    set pulse_gain [expr {$gain eq "" ? $safe : $gain}]
    set aim [place::unwrap_landing $phase $landing $direction]
    set finish [expr {$start + 20e-9}]
    foreach pass {1 2} {
        set free [expr {$phase + $rate * ($finish + $settle - $now)}]
        set area [expr {($aim - $free) / $pulse_gain}]
        lassign [place::add_pulse $state $start $area] planned finish
    }
    set state $planned
    dict set state before [list $now $phase $rate $area]
    dict set state quiet [expr {$finish + $settle}]
    place::save $path $state
    set next_stop [expr {min($finish + $settle + 5 * $period, max($latest, $now + $edge))}]
    place::write_control $control $state $next_stop 1 {}
    puts [format "%s, cross %s to %.3f from %.1f ns" $note $direction $aim [expr {$start * 1e9}]]
}

# Report what the controller holds at the ramp
proc place::report {path waves control} {
    set state [place::load $path]
    set data [place::read_waves $waves]
    set now [lindex [dict get $data time] end]
    set samples [beat::samples $data [dict get $state level]]
    set history [beat::history $samples]
    set last [lindex $samples end]
    set edges [place::boundaries [dict get $last bounds]]
    set held [dict get $history state]
    set k_held [dict get $beat::positions $held]
    lassign [place::span $edges $k_held] low high
    set phase [dict get $last phase]
    set position [expr {($phase - $low) / ($high - $low)}]
    set rising [dict get $history rising]
    set direction [expr {$rising ? "up" : "down"}]
    set gap [dict get $history gap]
    set rest [expr {$gap >= [place::rest_cycles [expr {$high - $low}]]}]
    set placed [expr {$held eq [dict get $state target] && $direction eq [dict get $state direction]
        && ($rest || [dict get $state regime] eq "turning") && $position >= 0.6}]
    set name "[dict get $state target]_[dict get $state direction]"
    puts [format "place: at the step the controller holds %s, last change %s, %d cycles ago,\
        at %.2f of the state (phase %.3f of %.3f to %.3f), %s beat, reversal %s, gain %.0f MHz/V from %s" \
        $held $direction $gap $position $phase $low $high [dict get $state regime] \
        [expr {[dict get $history reversal_seen] ? "seen" : "not seen"}] \
        [expr {[dict get $state gain] eq "" ? 0 : -[dict get $state gain] / 1e6}] \
        [dict get $state gain_source]]
    set extra [list "let placed = $placed" "let held_position = [format %.4f $position]" \
        "let held_gap = $gap" "set held_state = \"$held\"" "set held_direction = \"$direction\"" \
        "set phase_name = \"$name\"" "set droop_name = \"droop_${name}_v\"" \
        "set placed_name = \"placed_$name\""]
    place::write_control $control $state $now 0 $extra
}

# Run a command with its arguments, unless sourced by a test
if {[info script] ne $::argv0} return
set command [lindex $argv 0]
set arguments [lrange $argv 1 end]
if {[llength $arguments] > 0} {
    file delete -force [lindex $arguments end]
}
if {[catch {
    switch -- $command {
        start  { place::start {*}$arguments }
        step   { place::step {*}$arguments }
        report { place::report {*}$arguments }
        default { error "place: no command '$command'" }
    }
} message]} {
    puts stderr "place: $message"
    puts "place: failed: $message"
    exit 1
}
