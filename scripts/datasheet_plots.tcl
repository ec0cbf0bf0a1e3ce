# Datasheet curves

# Usage: tclsh scripts/datasheet_plots.tcl RUN FRATIO OUTPUT
# RUN is the build folder of a whole signoff run of signoff/demi_droop.toml, FRATIO the output
# folder of the fratio bench of benches/datasheet.toml, and OUTPUT the folder for the PNG files.

namespace eval plots {
    variable corners {tt ss ff}
    variable colours {tt "#1f4e9c" ss "#c0392b" ff "#27864b"}
}

proc plots::fail {message} {
    puts stderr "datasheet_plots: $message"
    exit 1
}

proc plots::slurp {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read the first two columns of an ngspice wrdata file
proc plots::columns {path} {
    set points {}
    set first 1
    foreach line [split [slurp $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        lassign $fields time value

        # Skip the vector names that wr_vecnames puts on the first line
        if {$first && $time eq "time"} {
            set first 0
            continue
        }
        set first 0
        if {[llength $fields] < 2 || ![string is double -strict $time]
            || ![string is double -strict $value]} {
            error "$path: unreadable line \"[string trim $line]\""
        }
        lappend points $time $value
    }
    if {[llength $points] < 20} {
        error "$path: fewer than ten points"
    }
    return $points
}

# Find one number after a label in a run log
proc plots::logged {path pattern} {
    if {![regexp -line $pattern [slurp $path] -> value] || ![string is double -strict $value]} {
        error "$path: no line matches $pattern"
    }
    return $value
}

# Write points as a gnuplot data file, time shifted and scaled
proc plots::write_data {path points shift time_scale value_scale} {
    set handle [open $path w]
    foreach {time value} $points {
        puts $handle "[expr {($time - $shift) * $time_scale}] [expr {$value * $value_scale}]"
    }
    close $handle
}

proc plots::gnuplot {script png} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    set handle [open $png.gp w]
    puts $handle "set terminal pngcairo noenhanced size 720,440 font \"sans,10\""
    puts $handle "set output \"$png\""
    puts $handle "set grid lc rgb \"#dddddd\""
    puts $handle "set key top right"
    puts $handle $script
    close $handle
    if {[catch {exec gnuplot $png.gp 2>@1} message]} {
        error "gnuplot failed on $png.gp: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    file delete $png.gp
    puts "datasheet_plots: wrote $png"
}

# Plot VOUT of one bench at the three corners
proc plots::transient {run bench output name title range shift_of} {
    variable corners
    variable colours
    set lines {}
    foreach corner $corners {
        set folder [file join $run spec $bench $corner]
        set points [columns [file join $folder datasheet_vout.dat]]
        set shift [{*}$shift_of $folder]
        set data [file join $output $name.$corner.dat]
        write_data $data $points $shift 1e6 1.0
        lappend lines "\"$data\" using 1:2 with lines lw 1.5 lc rgb \"[dict get $colours $corner]\" title \"$corner\""
    }
    set png [file join $output $name.png]
    gnuplot "set title \"$title\"\nset xlabel \"time (us)\"\nset ylabel \"VOUT (V)\"\n$range\nplot [join $lines {, }]" $png
    foreach corner $corners {
        file delete [file join $output $name.$corner.dat]
    }
}

proc plots::step_time {folder} {
    return [logged [file join $folder run.log] {^datasheet: step at (\S+) s}]
}

proc plots::no_shift {folder} {
    return 0.0
}

# f_OUT/f_REF against VOUT at the three corners, with the alias window
proc plots::ratio {fratio output} {
    variable corners
    variable colours
    set lines {}
    foreach corner $corners {
        set log [file join $fratio spec fratio $corner run.log]
        set data [file join $output fratio.$corner.dat]
        set handle [open $data w]
        set count 0
        foreach {-> level reference out} [regexp -all -line -inline \
                {^fratio_point (\S+) (\S+) (\S+)$} [slurp $log]] {
            puts $handle "$level [expr {$out / $reference}]"
            incr count
        }
        close $handle
        if {$count < 10} {
            error "$log: $count points of f_OUT/f_REF, not a sweep"
        }
        lappend lines "\"$data\" using 1:2 with linespoints pt 7 ps 0.6 lw 1.5 lc rgb \"[dict get $colours $corner]\" title \"$corner\""
    }
    set png [file join $output fratio.png]
    gnuplot "set title \"f_OUT/f_REF against VOUT, nominal trim\"\nset xlabel \"VOUT (V)\"\nset ylabel \"f_OUT/f_REF\"\nset yrange \[0.4:1.6\]\nset key bottom right\nplot 0.55 with lines dt 2 lc rgb \"#555555\" title \"alias window\", 1.45 with lines dt 2 lc rgb \"#555555\" notitle, [join $lines {, }]" $png
    foreach corner $corners {
        file delete [file join $output fratio.$corner.dat]
    }
}

# VCO pair offset of every mismatch sample, before and after trim
proc plots::offsets {run output} {
    set folders [glob -nocomplain -directory [file join $run spec vcopair] tt_sample_*]
    if {[llength $folders] == 0} {
        error "no vcopair samples under $run"
    }
    set data [file join $output offset.dat]
    set handle [open $data w]
    foreach folder [lsort -dictionary $folders] {
        regexp {_(\d+)$} $folder -> sample
        set log [file join $folder run.log]
        set before [logged $log {^offset_untrimmed_mv = (\S+)$}]
        set after [logged $log {^offset_trimmed_mv = (\S+)$}]
        puts $handle "$sample $before $after"
    }
    close $handle
    set png [file join $output offset.png]
    gnuplot "set title \"VCO pair offset over 20 mismatch samples at tt\"\nset xlabel \"sample\"\nset ylabel \"offset at VOUT (mV)\"\nset logscale y\nset xrange \[0:21\]\nplot \"$data\" using 1:(abs(\$2)) with points pt 7 ps 1 lc rgb \"#c0392b\" title \"untrimmed\", \"$data\" using 1:(abs(\$3)) with points pt 5 ps 1 lc rgb \"#1f4e9c\" title \"trimmed\", 15 with lines dt 2 lc rgb \"#555555\" title \"trimmed limit\"" $png
    file delete $data
}

if {[llength $argv] != 3} {
    plots::fail "usage: tclsh scripts/datasheet_plots.tcl RUN FRATIO OUTPUT"
}
lassign $argv run fratio output
file mkdir $output

if {[catch {
    plots::transient $run loadstep $output load_step "Load step 1 to 8 mA in 0.5 us" \
        "set xrange \[-0.2:2\]" plots::step_time
    plots::transient $run wake $output wake "Wake-up at 2 mA, pd falls at 0.1 us" \
        "set xrange \[0:2\]" plots::no_shift
    plots::transient $run lightload $output light_load "Ripple at 0.1 mA after a release from 8 mA at 1 us" \
        "set xrange \[2:5\]\nset yrange \[1.30:1.50\]" plots::no_shift
    plots::ratio $fratio $output
    plots::offsets $run $output
} message]} {
    plots::fail $message
}
