# Loop model bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib figures.tcl]

# Fail with a message
proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this bench through signoff"
    }
}
foreach tool {ngspice iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
set work $env(SIGNOFF_DIR)

# Run a bench deck on this corner's header and cells, and read its figures
proc block_figures {bench names} {
    global root work env
    set handle [open [file join $root benches $bench.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set body [lsearch -all -inline -not -regexp [lrange $lines 1 end] {^\s*\.end\s*$}]
    set deck [file join $work $bench.sp]
    set handle [open $deck w]
    puts $handle "* $bench for the loop model"
    puts $handle ".include \"$env(SIGNOFF_HEADER)\""
    puts $handle ".include \"$env(SIGNOFF_NETLIST)\""
    puts $handle [join $body \n]
    puts $handle ".end"
    close $handle
    puts "model: running $bench at $env(SIGNOFF_CORNER)"
    if {[catch {exec timeout 900 ngspice -b $deck 2>@1} output]} {
        fail "ngspice failed on $bench; see $deck.log"
    }
    set handle [open $deck.log w]
    puts $handle $output
    close $handle
    if {[regexp -line {^(Error|ERROR).*$} $output line]} {
        fail "$bench: $line"
    }
    if {[catch {figures::read $output $names} figures]} {
        fail "$bench: $figures"
    }
    return $figures
}

# Characterise the blocks at this corner
set front [block_figures ccorange {f0_mhz kvco_mhz_per_v fmin_ratio fmax_ratio rest_ratio iq_ua
                                   tap0_duty_pct tap2_duty_pct tap_spacing}]
set lag [block_figures senselag {lag_small_tau_ns ratio_high vout_high_v ratio_low vout_low_v}]
set unit [block_figures unitres {unit_r_kohm unit_r_low_kohm cout_pf}]

set arguments [list \
    +vdd=$env(SIGNOFF_VDD) \
    +f0=[expr {[dict get $front f0_mhz] * 1e6}] \
    +rest_ratio=[dict get $front rest_ratio] \
    +kvco=[expr {[dict get $front kvco_mhz_per_v] * 1e6}] \
    +fmin_ratio=[dict get $front fmin_ratio] \
    +fmax_ratio=[dict get $front fmax_ratio] \
    +ratio_low=[dict get $lag ratio_low] \
    +v_ratio_low=[dict get $lag vout_low_v] \
    +ratio_high=[dict get $lag ratio_high] \
    +v_ratio_high=[dict get $lag vout_high_v] \
    +duty0=[expr {[dict get $front tap0_duty_pct] / 100.0}] \
    +duty2=[expr {[dict get $front tap2_duty_pct] / 100.0}] \
    +spacing=[dict get $front tap_spacing] \
    +tau_sense=[expr {[dict get $lag lag_small_tau_ns] * 1e-9}] \
    +r_unit=[expr {[dict get $unit unit_r_kohm] * 1e3}] \
    +r_unit_low=[expr {[dict get $unit unit_r_low_kohm] * 1e3}] \
    +c_out=[expr {[dict get $unit cout_pf] * 1e-12}] \
    +iq=[expr {[dict get $front iq_ua] * 1e-6}] \
    +wave=[file join $work model]]
puts "model: block figures $arguments"

# Compile the loop model
source [file join $root model loop_runs.tcl]
puts "model: compiling the loop model"
if {[catch {looprun::compile $work {}} image]} {
    fail $image
}

# Run the 1 to 8 mA step for the settling time and the efficiency
puts "model: running the 1 to 8 mA step"
if {[catch {exec timeout 600 vvp -n $image {*}$arguments 2>@1} output]} {
    fail "vvp: $output"
}

# Measure the model's waveforms with the benches' own script
set deck [file join $work measure.sp]
set handle [open $deck w]
puts $handle "* loop model figures"
foreach part {vout input load} {
    puts $handle ".include \"[file join $work model.$part.spice]\""
}
puts $handle "rvout vout 0 1k\nrinput input 0 1k\nrload load 0 1k"
puts $handle ".tran 1n 6u"
puts $handle ".control\nrun"
puts $handle "let edge_at = 1u\nlet before_from = 0.9u\nlet final_from = 5u\nlet final_to = 6u\nlet band_share = 0.02"
puts $handle "source [file join $root benches measure load_edge.ctl]"
puts $handle "meas tran load_mean avg v(load) from=5u to=6u\nmeas tran input_mean avg v(input) from=5u to=6u"
puts $handle "let efficiency_pct = 100 * load_mean / input_mean"
puts $handle "echo \"settle_us = \$&settle_us\"\necho \"efficiency_pct = \$&efficiency_pct\""
puts $handle ".endc\n.end"
close $handle
if {[catch {exec timeout 300 ngspice -b $deck 2>@1} output] || [regexp -line {^(Error|ERROR).*$} $output]} {
    fail "measuring the model's waveforms failed; see $deck"
}
if {[catch {figures::read $output {settle_us efficiency_pct}} figures]} {
    fail $figures
}

# Step from the load step bench's rest phases, then run 5 mA and the light load
set block [lrange $arguments 0 end-1]
if {[catch {
    set settings [looprun::loadstep_settings [file join $root benches loadstep.sp] $env(SIGNOFF_VDD)]
    set droops [dict create]
    set events [dict create]
    set placed 0
    foreach phase [dict get $settings phases] {
        puts "model: rest phase [looprun::phase_name $phase]"
        set result [looprun::placed_step $work $image $block $phase [dict get $settings preset]]
        dict set droops [dict get $result name] [dict get $result droop_v]
        dict set events [dict get $result name] [dict filter $result key *_ns]
        incr placed [dict get $result placed]
    }
    puts "model: running 5 mA"
    set regulation [looprun::regulate $work $image $block]
    puts "model: running the release to 0.1 mA"
    set light [looprun::light_load $work $image $block]
} message]} {
    fail $message
}
lassign [loopfig::worst $droops] worst droop

# Report
dict for {name value} $droops {
    puts "droop_${name}_v = $value"
}
dict for {name times} $events {
    foreach figure {first_change first_move minimum} {
        puts [format "%s_%s_ns = %.1f" $figure $name [dict get $times ${figure}_ns]]
    }
}
puts "droop_v = $droop"
puts "phases_placed = $placed"
foreach name {settle_us efficiency_pct} {
    puts "$name = [dict get $figures $name]"
}
puts "vout_mean_5ma_v = [dict get $regulation mean_v]"
puts "ripple_5ma_v = [dict get $regulation ripple_v]"
puts "vout_mean_light_v = [dict get $light mean_v]"
puts "ripple_light_v = [dict get $light ripple_v]"
