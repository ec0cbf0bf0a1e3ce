# Beat reading of the ring pair

namespace eval beat {
    # Quarter position of each (A, B) state, in the controller's order
    variable positions {10 0 11 1 01 2 00 3}
}

# Read a wrdata table written with wr_singlescale and wr_vecnames
proc beat::read_table {path names} {
    set channel [open $path r]
    set header [gets $channel]
    set columns [regexp -all -inline {\S+} $header]
    if {[lindex $columns 0] ne "time"} {
        close $channel
        error "beat: $path has no time column in its header"
    }
    set indices {}
    foreach name $names {
        set index [lsearch -exact $columns $name]
        if {$index < 0} {
            close $channel
            error "beat: $path holds no vector $name"
        }
        lappend indices $index
    }
    set width [llength $columns]
    set times {}
    set data [dict create]
    foreach name $names { dict set data $name {} }
    set count 0
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $width} {
            close $channel
            error "beat: $path line [expr {$count + 2}] has [llength $fields] fields, not $width"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $channel
                error "beat: $path line [expr {$count + 2}] holds '$field'"
            }
        }
        lappend times [lindex $fields 0]
        foreach name $names index $indices {
            dict lappend data $name [lindex $fields $index]
        }
        incr count
    }
    close $channel
    if {$count < 2} {
        error "beat: $path holds $count rows"
    }
    dict set data time $times
    return $data
}

# Times where values cross level in one direction, linearly interpolated
proc beat::crossings {times values level edge} {
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$edge eq "rise"} {
            set crossed [expr {$previous_value < $level && $value >= $level}]
        } else {
            set crossed [expr {$previous_value > $level && $value <= $level}]
        }
        if {$crossed} {
            set share [expr {($level - $previous_value) / ($value - $previous_value)}]
            lappend result [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# Value at time t, linearly interpolated; times must be sorted
proc beat::value_at {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t <= [lindex $times 0]} { return [lindex $values 0] }
    if {$t >= [lindex $times $high]} { return [lindex $values $high] }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Index of the last element of a sorted list at or below t, or -1
proc beat::last_at_or_below {sorted t} {
    set low -1
    set high [llength $sorted]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $sorted $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Phase of an edge time within the OUT cycle that starts at start and lasts period, in [0, 1)
proc beat::phase_in {time start period} {
    set phase [expr {($time - $start) / $period}]
    return [expr {$phase - floor($phase)}]
}

# Read every REF edge: OUT phase, state boundaries and the sampled state
# data holds time, clock, tap0, tap2, a and b. Each sample is a dict with keys time, phase
# (of tap0 at the REF edge, in OUT cycles), bounds (tap2 rise, tap0 fall and tap2 fall, as
# phases), period (REF) and state (A and B settled half a REF period after the edge, or
# empty where the table ends first).
proc beat::samples {data level} {
    set times [dict get $data time]
    set clock_edges [beat::crossings $times [dict get $data clock] $level rise]
    set tap0_rises [beat::crossings $times [dict get $data tap0] $level rise]
    set tap0_falls [beat::crossings $times [dict get $data tap0] $level fall]
    set tap2_rises [beat::crossings $times [dict get $data tap2] $level rise]
    set tap2_falls [beat::crossings $times [dict get $data tap2] $level fall]
    set end_time [lindex $times end]

    set samples {}
    set previous_edge {}
    foreach edge $clock_edges {
        set index [beat::last_at_or_below $tap0_rises $edge]
        if {$index < 1 || $previous_edge eq ""} {
            set previous_edge $edge
            continue
        }
        set start [lindex $tap0_rises $index]
        if {$index + 1 < [llength $tap0_rises]} {
            set period [expr {[lindex $tap0_rises [expr {$index + 1}]] - $start}]
        } else {
            set period [expr {$start - [lindex $tap0_rises [expr {$index - 1}]]}]
        }

        # Boundaries from the edges of this OUT cycle
        set bounds {}
        foreach edges [list $tap2_rises $tap0_falls $tap2_falls] {
            set at [beat::last_at_or_below $edges [expr {$start + $period}]]
            if {$at < 0} break
            lappend bounds [beat::phase_in [lindex $edges $at] $start $period]
        }
        if {[llength $bounds] < 3} {
            set previous_edge $edge
            continue
        }

        # State as the samplers hold it after this edge
        set reference_period [expr {$edge - $previous_edge}]
        set settled [expr {$edge + 0.5 * $reference_period}]
        set state ""
        if {$settled <= $end_time} {
            set bit_a [expr {[beat::value_at $times [dict get $data a] $settled] > $level}]
            set bit_b [expr {[beat::value_at $times [dict get $data b] $settled] > $level}]
            set state "$bit_a$bit_b"
        }
        lappend samples [dict create time $edge phase [beat::phase_in $edge $start $period] \
            bounds $bounds period $reference_period state $state]
        set previous_edge $edge
    }
    return $samples
}

# State that a phase falls in, from the boundaries tap2 rise, tap0 fall, tap2 fall
proc beat::state_of {phase bounds} {
    lassign $bounds tap2_rise tap0_fall tap2_fall
    if {$phase < $tap2_rise} { return 10 }
    if {$phase < $tap0_fall} { return 11 }
    if {$phase < $tap2_fall} { return 01 }
    return 00
}

# Change from one state to the next: none, up, down or double
# Up is the direction in which the controller raises the code (VOUT below VREF).
proc beat::change {from to} {
    variable positions
    set delta [expr {([dict get $positions $to] - [dict get $positions $from]) & 3}]
    return [lindex {none down double up} $delta]
}

# Walk the sampled states as the controller does
# Returns a dict: changes (list of {time from to kind}), rising (1 after a last single change
# up, as the controller starts), reversal_seen, last_change (time or empty), gap (REF cycles
# since the last change, counted at the sampled edges), state (last settled state).
proc beat::history {samples} {
    set changes {}
    set rising 1
    set reversal_seen 0
    set last_state ""
    set last_change ""
    set gap 0
    foreach sample $samples {
        set state [dict get $sample state]
        if {$state eq ""} continue
        if {$last_state eq ""} {
            set last_state $state
            continue
        }
        set kind [beat::change $last_state $state]
        if {$kind eq "none"} {
            incr gap
        } else {
            lappend changes [list [dict get $sample time] $last_state $state $kind]
            if {$kind ne "double"} {
                set up [expr {$kind eq "up"}]
                if {$up != $rising} { set reversal_seen 1 }
                set rising $up
            }
            set last_change [dict get $sample time]
            set gap 0
        }
        set last_state $state
    }
    return [dict create changes $changes rising $rising reversal_seen $reversal_seen \
        last_change $last_change gap $gap state $last_state]
}

# Unwrap the phases of consecutive samples into a continuous track
proc beat::unwrap {samples} {
    set track {}
    set turns 0
    set previous ""
    foreach sample $samples {
        set phase [dict get $sample phase]
        if {$previous ne ""} {
            set step [expr {$phase - $previous}]
            if {$step > 0.5} { incr turns -1 }
            if {$step < -0.5} { incr turns 1 }
        }
        lappend track [expr {$phase + $turns}]
        set previous $phase
    }
    return $track
}

# Least-squares slope and value at time t_end of the unwrapped phase over samples
proc beat::drift {samples t_end} {
    set track [beat::unwrap $samples]
    set count [llength $track]
    if {$count < 3} {
        error "beat: $count samples are too few for a drift"
    }
    set sum_t 0.0
    set sum_p 0.0
    foreach sample $samples phase $track {
        set sum_t [expr {$sum_t + [dict get $sample time]}]
        set sum_p [expr {$sum_p + $phase}]
    }
    set mean_t [expr {$sum_t / $count}]
    set mean_p [expr {$sum_p / $count}]
    set numerator 0.0
    set denominator 0.0
    foreach sample $samples phase $track {
        set dt [expr {[dict get $sample time] - $mean_t}]
        set numerator [expr {$numerator + $dt * ($phase - $mean_p)}]
        set denominator [expr {$denominator + $dt * $dt}]
    }
    set slope [expr {$numerator / $denominator}]
    set value [expr {$mean_p + $slope * ($t_end - $mean_t)}]
    return [list $slope [expr {$value - floor($value)}]]
}
