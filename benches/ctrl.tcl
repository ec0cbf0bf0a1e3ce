# Controller sign-off bench

# Read one "name = N" figure from a log
proc summary_value {text name origin} {
    set values {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {![regexp "^$name\\s*=" $line]} {
            continue
        }
        if {![regexp "^$name = (\[0-9\]+)\$" $line -> value]} {
            error "$origin: garbled summary line \"$line\""
        }
        lappend values [scan $value %d]
    }
    if {[llength $values] == 0} {
        error "$origin: no \"$name = N\" line"
    }
    if {[llength $values] > 1} {
        error "$origin: [llength $values] \"$name\" lines"
    }
    return [lindex $values 0]
}

# Sum the simulator logs and add the reset figure
proc summarise {logs reset_log} {
    set failures 0
    set checks 0
    foreach {origin text} $logs {
        incr failures [summary_value $text failures $origin]
        set count [summary_value $text checks $origin]
        if {$count == 0} {
            error "$origin: no checks ran"
        }
        incr checks $count
    }
    set unknowns [summary_value [lindex $reset_log 1] reset_unknowns [lindex $reset_log 0]]
    return [list "failures = $failures" "checks = $checks" "reset_unknowns = $unknowns"]
}

proc read_log {path} {
    if {![file readable $path]} {
        error "$path: log missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Pair every simulator log of the default run and the KP sweep with its origin
proc bench_logs {folder} {
    set variants [lsort [glob -nocomplain -directory $folder -type d kp*]]
    if {[llength $variants] == 0} {
        error "$folder: no KP sweep logs"
    }
    set logs {}
    foreach variant [concat [list $folder] $variants] {
        foreach simulator {verilator icarus} {
            set path [file join $variant $simulator.log]
            lappend logs $path [read_log $path]
        }
    }
    return $logs
}

proc fail {message} {
    puts stderr "ctrl bench: $message"
    exit 1
}

proc main {} {
    # Check the tools
    foreach tool {make timeout verilator iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool not found on PATH"
        }
    }

    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder [file join $::env(SIGNOFF_DIR) ctrl]
    } else {
        set folder build/ctrl/bench
    }
    file delete -force $folder
    file mkdir $folder

    # Build and run both benches
    set make_log [file join $folder make.log]
    puts stderr "ctrl bench: building and running, log in $make_log"
    set status [catch {
        exec timeout 900 make -f mk/ctrl.mk ctrl-test CTRL_LOG=$folder >& $make_log
    } result options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            fail "make ctrl-test timed out after 900 s, see $make_log"
        }
        fail "make ctrl-test failed ($code), see $make_log"
    }

    # Collect the figures
    if {[catch {
        set logs [bench_logs $folder]
        set reset_path [file join $folder reset.log]
        set lines [summarise $logs [list $reset_path [read_log $reset_path]]]
    } message]} {
        fail $message
    }
    puts [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}
