# Loop model runs

namespace eval looprun {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $looprun::root model loop_figures.tcl]
source [file join $looprun::root benches lib figures.tcl]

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

# Text of a bench and its preset code by supply: the two thresholds and the three codes
proc looprun::presets {path} {
    if {![file readable $path]} {
        error "$path: bench missing"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set number {[0-9]+(?:\.[0-9]+)?}
    if {![regexp "\\.param preset_code=\\{vdd < ($number) \\? (\\d+) : vdd > ($number) \\? (\\d+) : (\\d+)\\}" \
            $text -> low low_preset high high_preset middle_preset]} {
        error "$path: no preset_code by supply"
    }
    return [list $text $low $low_preset $high $high_preset $middle_preset]
}

# Preset code that a bench takes at a supply level
proc looprun::preset_by_supply {path vdd} {
    lassign [presets $path] text low low_preset high high_preset middle_preset
    if {$vdd < $low} {
        return $low_preset
    } elseif {$vdd > $high} {
        return $high_preset
    }
    return $middle_preset
}

# Rest phases and preset code that the load step bench takes at a supply level
# The bench picks them in its control section by the supply thresholds, so each is read with
# its condition and a deck that no longer reads that way fails.
proc looprun::loadstep_settings {path vdd} {
    lassign [presets $path] text low low_preset high high_preset middle_preset
    set number {[0-9]+(?:\.[0-9]+)?}
    set pattern "if supply_level lt ($number)\\s+compose phases values (\\d) (\\d)\\s+else\\s+if supply_level gt ($number)\\s+compose phases values (\\d) (\\d)\\s+else\\s+compose phases values (\\d) (\\d)"
    if {![regexp $pattern $text -> phase_low low_first low_second phase_high high_first high_second \
            middle_first middle_second]} {
        error "$path: no rest phases by supply"
    }
    if {$phase_low != $low || $phase_high != $high} {
        error "$path: the rest phases and the preset split the supply at different levels"
    }
    if {$vdd < $low} {
        return [dict create phases [list $low_first $low_second] preset $low_preset]
    } elseif {$vdd > $high} {
        return [dict create phases [list $high_first $high_second] preset $high_preset]
    }
    return [dict create phases [list $middle_first $middle_second] preset $middle_preset]
}

# Name of a rest phase, as the load step bench prints it
proc looprun::phase_name {index} {
    if {![string is integer -strict $index] || $index < 0 || $index > 7} {
        error "no rest phase '$index'"
    }
    return "[lindex {10 11 01 00} [expr {$index / 2}]]_[lindex {up down} [expr {$index % 2}]]"
}

# Droop and event times of the 1 to 8 mA step from one placed rest phase
# The run stops 0.8 us after the step. The loop starts as the bench does: VOUT at 1.40 V, the
# preset code, 1 mA from 20 to 70 ns.
proc looprun::placed_step {work image block phase preset} {
    set name [phase_name $phase]
    set wave [file join $work phase_$name]
    set arguments [concat $block +phase=$phase +preset=$preset +vout_start=1.40 \
                       +t_ramp_start=20e-9 +t_ramp_end=70e-9]
    if {[catch {exec timeout 600 vvp -n $image {*}$arguments +wave=$wave 2>@1} output]} {
        error "vvp $name: $output"
    }
    foreach line [split $output \n] {
        if {[string match "model: step at*" $line]} {
            puts $line
        }
    }
    if {[catch {figures::read $output {step_at placed}} placing]} {
        error "rest phase $name: $placing"
    }
    set step [dict get $placing step_at]
    set stop [expr {$step + 0.8e-6}]
    set result [loopfig::droop [loopfig::read $wave.vout.spice] $step [expr {$step - 0.1e-6}] $stop]
    if {[dict get $result at] > $stop - 0.1e-6} {
        error "rest phase $name: VOUT still falls at the end of the run"
    }
    if {[catch {loopfig::step_events [loopfig::read $wave.beat.txt] [loopfig::read $wave.code.txt] \
                    $step [dict get $result at]} events]} {
        error "rest phase $name: $events"
    }
    return [dict merge $events [dict create name $name droop_v [dict get $result droop_v] \
                placed [dict get $placing placed] step_at $step]]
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

# Release from 8 to 1 mA in 0.5 us at 1 us, from the release bench's 8 mA preset, settling to 2 %
proc looprun::release {work image block vdd} {
    variable root
    set preset [preset_by_supply [file join $root benches release.sp] $vdd]
    set wave [run $work $image release [concat $block +i_start=8e-3 +i_end=1e-3 +preset=$preset \
                                            +vout_start=1.40 +t_ramp_start=20e-9 +t_ramp_end=70e-9]]
    return [loopfig::settle $wave 1e-6 0.02 5e-6 6e-6]
}
