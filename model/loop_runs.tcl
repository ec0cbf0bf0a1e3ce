# Loop model runs

namespace eval looprun {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable edge 1.0e-6
    variable phase_stop 1.8e-6
}
source [file join $looprun::root model loop_figures.tcl]

# Compile the model with controller parameters
# Icarus prints "sorry" notes on always blocks that read part selects; they are harmless.
proc looprun::compile {work parameters} {
    variable root
    set image [file join $work model.vvp]
    set options {}
    dict for {name value} $parameters {
        lappend options -P ddr_loop_model.$name=$value
    }
    if {[catch {exec iverilog -g2012 {*}$options -o $image \
            [file join $root model ddr_loop_model.sv] [file join $root rtl ddr_ctrl.sv] 2>@1} output]
        && ![string match *sorry:* $output]} {
        error "iverilog: $output"
    }
    if {![file exists $image]} {
        error "iverilog wrote no image: $output"
    }
    return $image
}

# Run once and return the VOUT waveform
proc looprun::run {work image name arguments} {
    set wave [file join $work $name]
    if {[catch {exec timeout 600 vvp -n $image {*}$arguments +wave=$wave 2>@1} output]} {
        error "vvp $name: $output"
    }
    return [loopfig::read $wave.vout.spice]
}

# Droop of the 1 to 8 mA step from each rest phase, stopped after the minimum
proc looprun::phase_sweep {work image block {count 20}} {
    variable edge
    variable phase_stop
    set droops [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set kick [format %.3f [expr {double($index) / $count}]]
        puts "model: rest phase kick $kick cycle"
        set wave [run $work $image phase_$index \
                      [concat $block +phase_kick=$kick +t_stop=$phase_stop]]
        set result [loopfig::droop $wave $edge [expr {$edge - 0.1e-6}] $phase_stop]
        if {[dict get $result at] > $phase_stop - 0.1e-6} {
            error "rest phase $kick: VOUT still falls at the end of the run"
        }
        dict set droops $kick [dict get $result droop_v]
    }
    return $droops
}

# Mean and ripple over the last 2 us of 6 us
proc looprun::steady {work image block name load_arguments} {
    set wave [run $work $image $name [concat $block $load_arguments +t_stop=6e-6]]
    return [dict create mean_v [loopfig::mean $wave 4e-6 6e-6] \
                ripple_v [loopfig::peak_to_peak $wave 4e-6 6e-6]]
}

# 5 mA ramped in over 0.1 to 1.1 us, as in the regulation bench
proc looprun::regulate {work image block} {
    return [steady $work $image $block regulate \
                {+i_start=5e-3 +i_end=5e-3 +t_ramp_start=0.1e-6 +t_ramp_end=1.1e-6}]
}

# Release from 8 to 0.1 mA in 0.5 us at 1 us
proc looprun::light_load {work image block} {
    return [steady $work $image $block lightload {+i_start=8e-3 +i_end=0.1e-3}]
}
