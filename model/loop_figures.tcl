# Loop model waveform figures

namespace eval loopfig {}

# Read a PWL source written by the model as a flat list of time and value
proc loopfig::read {path} {
    if {![file readable $path]} {
        error "$path: waveform missing"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set wave {}
    set last -1.0
    foreach line [split $text \n] {
        if {![regexp {^\+\s*(\S+)\s+(\S+)\s*$} $line -> time value]} {
            continue
        }
        foreach number [list $time $value] {
            if {![string is double -strict $number] || [string match -nocase *n* $number]} {
                error "$path: garbled point \"[string trim $line]\""
            }
        }
        if {$time <= $last} {
            error "$path: time $time does not rise"
        }
        set last $time
        lappend wave $time $value
    }
    if {[llength $wave] < 4} {
        error "$path: fewer than two points"
    }
    return $wave
}

# Values between two times
proc loopfig::span {wave from to} {
    set values {}
    foreach {time value} $wave {
        if {$time >= $from && $time <= $to} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no point between $from and $to s"
    }
    return $values
}

# The model writes one point a nanosecond, so a plain mean is the time average.
proc loopfig::mean {wave from to} {
    set values [span $wave $from $to]
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc loopfig::peak_to_peak {wave from to} {
    set values [span $wave $from $to]
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# Droop below the mean ahead of the edge, with the time of the minimum
proc loopfig::droop {wave edge before_from until} {
    set before [mean $wave $before_from $edge]
    set lowest Inf
    set when {}
    foreach {time value} $wave {
        if {$time >= $edge && $time <= $until && $value < $lowest} {
            set lowest $value
            set when $time
        }
    }
    if {$when eq {}} {
        error "no point between $edge and $until s"
    }
    return [dict create droop_v [expr {$before - $lowest}] at $when]
}

# Time from the edge until VOUT last enters a band about its final mean
# The entry into the band is interpolated between points. A run that ends outside the band gives
# the time to its last point.
proc loopfig::settle {wave edge band_share final_from final_to} {
    set final [mean $wave $final_from $final_to]
    set band [expr {$band_share * $final}]
    set entered {}
    set last {}
    set after 0
    foreach {time value} $wave {
        if {$time >= $edge} {
            incr after
            if {abs($value - $final) > $band} {
                set entered {}
            } elseif {$entered eq {}} {
                set entered $time
                if {$last ne {}} {
                    lassign $last before_time before_value
                    if {abs($before_value - $final) <= $band} {
                        set entered $before_time
                    } else {
                        set level [expr {$before_value > $final ? $final + $band : $final - $band}]
                        set entered [expr {$before_time + ($time - $before_time)
                                           * ($level - $before_value) / ($value - $before_value)}]
                    }
                }
                set entered [expr {max($entered, $edge)}]
            }
        }
        set last [list $time $value]
    }
    if {$after == 0} {
        error "no point after the edge at $edge s"
    }
    if {$entered eq {}} {
        set entered [lindex $last 0]
    }
    return [expr {$entered - $edge}]
}

# Largest of named figures, as a pair of name and value
proc loopfig::worst {figures} {
    if {[dict size $figures] == 0} {
        error "no figures to pick from"
    }
    set pick {}
    dict for {name value} $figures {
        if {![string is double -strict $value]} {
            error "figure $name is not a number: '$value'"
        }
        if {$pick eq {} || $value > [lindex $pick 1]} {
            set pick [list $name $value]
        }
    }
    return $pick
}

# Time of the first change after a time, in a waveform that holds each value to its next point
proc loopfig::first_change {wave from} {
    set held {}
    foreach {time value} $wave {
        if {$time <= $from} {
            set held $value
        } elseif {$held eq {}} {
            error "no point at or before $from s"
        } elseif {$value != $held} {
            return $time
        }
    }
    error "no change after $from s"
}

# First change of the beat, first code move and droop minimum, in ns from the load edge
proc loopfig::step_events {beat code edge lowest_at} {
    return [dict create \
        first_change_ns [expr {1e9 * ([first_change $beat $edge] - $edge)}] \
        first_move_ns [expr {1e9 * ([first_change $code $edge] - $edge)}] \
        minimum_ns [expr {1e9 * ($lowest_at - $edge)}]]
}
