# Droop sweep table

# tclsh droop_sweep.tcl OUT PAGE RUN
# Reads the loadstep runs of a signoff sim sweep in OUT (folders CORNER_phase_index_N.0), writes
# the table of droops and held phases between the markers of PAGE, and names the run as RUN.
# A phase whose run gave no droop stays in the table as a failure; the worst two phases of a
# corner are taken from the phases that gave one.

source [file join [file dirname [info script]] .. lib figures.tcl]
source [file join [file dirname [info script]] rest_phase.tcl]

namespace eval sweep {
    variable corners {tt ss ff}
}

# Read one run's log: droop, placement line and CPU seconds, or the reason it failed
proc sweep::read_run {folder index} {
    lassign [place::phase $index] state direction
    set name "${state}_$direction"
    set log [file join $folder run.log]
    if {![file exists $log]} {
        return [dict create name $name ok 0 reason "no run log"]
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[catch {figures::read $text [list droop_${name}_v placed_$name]} found]} {
        set reason $found
        if {[regexp -line {^Error:?\s*(.*)$} $text -> error]} { set reason "ngspice: $error" }
        return [dict create name $name ok 0 reason $reason]
    }
    set held ""
    regexp -line {^place: at the step the controller holds (\S+), last change (\S+), (\d+) cycles ago,\s+at (-?[0-9.]+) of the state} \
        $text -> held_state held_direction held_gap held_position
    if {[info exists held_state]} {
        set held "$held_state $held_direction, $held_gap cycles, [format %.2f $held_position]"
    }
    set cpu ""
    if {[regexp -line {^Total analysis time \(seconds\) = (\S+)} $text -> seconds]} {
        set cpu $seconds
    }
    return [dict create name $name ok 1 droop [dict get $found droop_${name}_v] \
        placed [dict get $found placed_$name] held $held cpu $cpu]
}

# Worst two phases of one corner, by droop, from the runs that gave one
proc sweep::worst_two {runs} {
    set good {}
    foreach run $runs {
        if {[dict get $run ok]} { lappend good [list [dict get $run droop] [dict get $run name]] }
    }
    set sorted [lsort -real -decreasing -index 0 $good]
    return [lmap item [lrange $sorted 0 1] { lindex $item 1 }]
}

# Table of every phase at every corner, in reStructuredText
proc sweep::table {results} {
    variable corners
    set lines {}
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - Phase"
    foreach corner $corners { lappend lines "     - $corner" }
    for {set index 0} {$index < 8} {incr index} {
        lassign [place::phase $index] state direction
        lappend lines "   * - $state $direction"
        foreach corner $corners {
            set run [lindex [dict get $results $corner] $index]
            if {[dict get $run ok]} {
                set cell [format "%.1f mV" [expr {1e3 * [dict get $run droop]}]]
                if {[dict get $run placed] == 0} { append cell " (missed)" }
                if {[dict get $run held] ne ""} { append cell ", held [dict get $run held]" }
                if {[dict get $run cpu] ne ""} {
                    append cell [format ", %.1f CPU min" [expr {[dict get $run cpu] / 60.0}]]
                }
            } else {
                set cell "failed: [string map {\n { }} [dict get $run reason]]"
            }
            lappend lines "     - $cell"
        }
    }
    lappend lines "   * - Worst two"
    foreach corner $corners {
        lappend lines "     - [join [sweep::worst_two [dict get $results $corner]] {, }]"
    }
    return [join $lines \n]
}

# Put the table between the markers of the page
proc sweep::write_page {page table run} {
    set channel [open $page]
    set text [read $channel]
    close $channel
    set start ".. sweep table start"
    set stop ".. sweep table end"
    set first [string first $start $text]
    set last [string first $stop $text]
    if {$first < 0 || $last < $first} {
        error "$page has no sweep table markers"
    }
    set body "$start\n\nRun: $run.\n\n$table\n\n"
    set text "[string range $text 0 [expr {$first - 1}]]$body[string range $text $last end]"
    set channel [open $page.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $page.part $page
}

if {[info script] ne $::argv0} return
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh droop_sweep.tcl OUT PAGE RUN"
    exit 1
}
lassign $argv out page run
set results [dict create]
foreach corner $sweep::corners {
    set runs {}
    for {set index 0} {$index < 8} {incr index} {
        set folder [file join $out spec loadstep ${corner}_phase_index_$index.0]
        set result [sweep::read_run $folder $index]
        lappend runs $result
        if {[dict get $result ok]} {
            puts [format "droop sweep: %s %s %.1f mV" $corner [dict get $result name] \
                [expr {1e3 * [dict get $result droop]}]]
        } else {
            puts "droop sweep: $corner [dict get $result name] failed: [dict get $result reason]"
        }
    }
    dict set results $corner $runs
}
if {[catch {sweep::write_page $page [sweep::table $results] $run} message]} {
    puts stderr "droop sweep: $message"
    exit 1
}
puts "droop sweep: table written to $page"
