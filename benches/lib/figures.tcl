# Figure lines of a simulator log

namespace eval figures {}

# Return a dict of the named figures, each from a line "name = number"
# A figure that is missing, printed twice with different values, or not a finite number fails,
# so a measure that found nothing can never pass as a figure.
proc figures::read {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            error "figure $name is not a finite number: '$value'"
        }
        if {[dict exists $found $name] && [dict get $found $name] != $value} {
            error "figure $name was printed twice, as [dict get $found $name] and $value"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name was not printed"
        }
    }
    return $found
}
