# Loop model trials of the droop and light-load levers

source [file join [file dirname [info script]] loop_runs.tcl]

# Block figures per corner, copied from the model bench's printout
# Each set comes from signoff sim signoff/demi_droop.toml model --corner X on the schematics:
# wide_clamp at commit 9ff8e4e, narrow_clamp after the clamp moved to 0.7 and 1.3 of the rest
# current (commit 5f5bd28).
set block_sets {
    wide_clamp {
        tt {vdd 1.80 f0 160.806e6 kvco 383.875e6 fmin_ratio 0.615878 fmax_ratio 1.34286
            tau_sense 5.565e-9 r_unit 2286.98 iq 237.365e-6}
        ss {vdd 1.62 f0 108.470e6 kvco 312.925e6 fmin_ratio 0.632608 fmax_ratio 1.33469
            tau_sense 5.779e-9 r_unit 2775.33 iq 160.0e-6}
        ff {vdd 1.98 f0 182.362e6 kvco 434.825e6 fmin_ratio 0.567184 fmax_ratio 1.41868
            tau_sense 6.115e-9 r_unit 1990.47 iq 331.358e-6}
    }
    narrow_clamp {
        tt {vdd 1.80 f0 169.610e6 kvco 382.175e6 fmin_ratio 0.720851 fmax_ratio 1.18694
            tau_sense 5.390e-9 r_unit 2286.98 iq 275.959e-6}
        ss {vdd 1.62 f0 115.082e6 kvco 318.300e6 fmin_ratio 0.731362 fmax_ratio 1.17480
            tau_sense 5.879e-9 r_unit 2775.33 iq 189.155e-6}
        ff {vdd 1.98 f0 192.191e6 kvco 435.300e6 fmin_ratio 0.681558 fmax_ratio 1.22989
            tau_sense 5.912e-9 r_unit 1990.47 iq 375.263e-6}
    }
}

# Trials: controller parameters, then block changes as factors (kvco, tau_sense) or values
set trial_list {
    base          {}                                       {}
    dither_half   {}                                       {dither_share 0.5}
    dither_quarter {}                                      {dither_share 0.25}
    floor_1       {CODE_FLOOR 1}                           {}
    floor_2       {CODE_FLOOR 2}                           {}
    kp_4          {KP 1024}                                {}
    kp_16         {KP 4096}                                {}
    p_code        {P_BY_CODE 1}                            {}
    p_code_kp_16  {P_BY_CODE 1 KP 4096}                    {}
    knee_8        {P_KNEE 8}                               {}
    knee_12       {P_KNEE 12}                              {}
    fall_1        {FALL 1}                                 {}
    fall_1_knee_4 {FALL 1 P_KNEE 4}                        {}
    gmax_128_knee_4 {G_MAX 128 P_KNEE 4}                   {}
    kvco_1.5      {P_KNEE 4 KP 1365}                       {kvco 1.5}
    lag_half      {}                                       {tau_sense 0.5}
    output_0.3    {}                                       {t_output 0.3e-9}
    kp_12         {KP 3072}                                {}
    p_code_floor_1 {P_BY_CODE 1 CODE_FLOOR 1}              {}
    cap_4_kp_12   {P_BY_CODE 1 P_CAP 4 P_SHIFT 2 KP 3072 CODE_FLOOR 1} {}
    cap_4_kp_16   {P_BY_CODE 1 P_CAP 4 P_SHIFT 2 KP 4096 CODE_FLOOR 1} {}
    cap_8_kp_16   {P_BY_CODE 1 P_CAP 8 P_SHIFT 3 KP 4096 CODE_FLOOR 1} {}
    cap_4_kp_12_dither_half {P_BY_CODE 1 P_CAP 4 P_SHIFT 2 KP 3072 CODE_FLOOR 1} {dither_share 0.5}
    cap_4_kp_14   {P_BY_CODE 1 P_CAP 4 P_SHIFT 2 KP 3584 CODE_FLOOR 1} {}
    cap_4_kp_16_dither_half {P_BY_CODE 1 P_CAP 4 P_SHIFT 2 KP 4096 CODE_FLOOR 1} {dither_share 0.5}
    cap_4_kp_16_gmax_48 {P_BY_CODE 1 P_CAP 4 P_SHIFT 2 KP 4096 CODE_FLOOR 1 G_MAX 48} {}
    cap_4_kp_20   {P_BY_CODE 1 P_CAP 4 P_SHIFT 2 KP 5120 CODE_FLOOR 1} {}
    cap_4_kp_16_gmax_32 {P_BY_CODE 1 P_CAP 4 P_SHIFT 2 KP 4096 CODE_FLOOR 1 G_MAX 32} {}
    cap_4_kp_14_gmax_48 {P_BY_CODE 1 P_CAP 4 P_SHIFT 2 KP 3584 CODE_FLOOR 1 G_MAX 48} {}
    cap_4_kp_16_gmax_48_lag_2 {P_BY_CODE 1 P_CAP 4 P_SHIFT 2 KP 4096 CODE_FLOOR 1 G_MAX 48} {tau_sense 2.0}
    cap_4_kp_16_lag_2 {P_BY_CODE 1 P_CAP 4 P_SHIFT 2 KP 4096 CODE_FLOOR 1} {tau_sense 2.0}
    base_lag_2    {}                                       {tau_sense 2.0}
    cap_4_kp_16_knee_8 {P_BY_CODE 1 P_CAP 4 P_SHIFT 2 KP 4096 CODE_FLOOR 1 P_KNEE 8} {}
    cap_4_kp_16_kvco_1.5 {P_BY_CODE 1 P_CAP 4 P_SHIFT 2 KP 2731 CODE_FLOOR 1 P_KNEE 4} {kvco 1.5}
    cap_4_kp_16_lag_half {P_BY_CODE 1 P_CAP 4 P_SHIFT 2 KP 4096 CODE_FLOOR 1} {tau_sense 0.5}
    cap_4_kp_16_gmax_96 {P_BY_CODE 1 P_CAP 4 P_SHIFT 2 KP 4096 CODE_FLOOR 1 G_MAX 96} {}
    cap_4_kp_16_gmax_128 {P_BY_CODE 1 P_CAP 4 P_SHIFT 2 KP 4096 CODE_FLOOR 1 G_MAX 128} {}
    cap_4_kp_16_gmax_128_knee_4 {P_BY_CODE 1 P_CAP 4 P_SHIFT 2 KP 4096 CODE_FLOOR 1 G_MAX 128 P_KNEE 4} {}
    cap_4_kp_24   {P_BY_CODE 1 P_CAP 4 P_SHIFT 2 KP 6144 CODE_FLOOR 1} {}
}

# Every trial starts from the first cut's controller
set first_cut {G_MAX 64 P_KNEE 6 FALL 2 KP 2048 P_BY_CODE 0 P_CAP 127 P_SHIFT 3 CODE_FLOOR 4}
set trials [dict create]
foreach {name parameters adjust} $trial_list {
    dict set trials $name [list $parameters $adjust]
}

# Block arguments of one corner with a trial's changes
proc block_arguments {figures adjust} {
    foreach name {kvco tau_sense} {
        if {[dict exists $adjust $name]} {
            dict set figures $name [expr {[dict get $figures $name] * [dict get $adjust $name]}]
        }
    }
    foreach name {dither_share t_output t_sample} {
        if {[dict exists $adjust $name]} {
            dict set figures $name [dict get $adjust $name]
        }
    }

    # Keep the ring law of the block sets linear up to the clamps
    # The sets predate the ring points that senselag measures, so each clamp becomes a point
    # where the line through the rest ratio meets it.
    set rest [expr {[dict exists $figures rest_ratio] ? [dict get $figures rest_ratio] : 1.0}]
    set slope [expr {[dict get $figures kvco] / [dict get $figures f0]}]
    foreach {side clamp} {low fmin_ratio high fmax_ratio} {
        dict set figures ratio_$side [dict get $figures $clamp]
        dict set figures v_ratio_$side [expr {1.40 + ([dict get $figures $clamp] - $rest) / $slope}]
    }
    set arguments {}
    dict for {name value} $figures {
        lappend arguments +$name=$value
    }
    return $arguments
}

# Worst of the three corners, in mV with the corner named
proc worst_corner {results key} {
    set values [dict create]
    dict for {corner result} $results {
        dict set values $corner [dict get $result $key]
    }
    lassign [loopfig::worst $values] corner value
    return [format "%.1f mV (%s)" [expr {$value * 1e3}] $corner]
}

proc run_trial {blocks name changes adjust} {
    global block_sets first_cut
    set corners [dict get $block_sets $blocks]
    set parameters [dict merge $first_cut $changes]
    set work [file normalize [file join build model_trials $blocks $name]]
    file delete -force $work
    file mkdir $work
    set image [looprun::compile $work $parameters]
    set results [dict create]
    foreach corner {ss tt ff} {
        puts "trials: $name at $corner"
        set block [block_arguments [dict get $corners $corner] $adjust]
        set result [dict create]
        if {[catch {
            set preset [dict get [looprun::loadstep_settings [file join $looprun::root benches loadstep.sp] \
                                      [dict get [dict get $corners $corner] vdd]] preset]
            set droops [dict create]
            foreach phase {0 1 2 3 4 5 6 7} {
                set step [looprun::placed_step $work $image $block $phase $preset]
                dict set droops [dict get $step name] [dict get $step droop_v]
            }
            dict set result droop [format "%.1f mV" [expr {[lindex [loopfig::worst $droops] 1] * 1e3}]]
        } message]} {
            puts "trials: $name at $corner: $message"
            dict set result droop "no minimum, rings"
        }
        set regulation [looprun::regulate $work $image $block]
        set light [looprun::light_load $work $image $block]
        dict set result ripple_5ma [dict get $regulation ripple_v]
        dict set result ripple_light [dict get $light ripple_v]
        dict set result mean_light [dict get $light mean_v]
        dict set results $corner $result
    }

    set row [list $name $changes $adjust]
    foreach corner {ss tt ff} {
        lappend row [dict get $results $corner droop]
    }
    lappend row [worst_corner $results ripple_5ma] [worst_corner $results ripple_light]
    set handle [open [file join $work result.txt] w]
    puts $handle [join $row " | "]
    dict for {corner result} $results {
        puts $handle "$corner: $result"
    }
    close $handle
    puts "trial ($blocks): [join $row { | }]"
}

# Run the trials named on the command line, or all of them, on the block set in MODEL_BLOCKS
set blocks narrow_clamp
if {[info exists env(MODEL_BLOCKS)] && $env(MODEL_BLOCKS) ne ""} {
    set blocks $env(MODEL_BLOCKS)
}
if {![dict exists $block_sets $blocks]} {
    puts stderr "trials: no block set $blocks"
    exit 1
}
set names [expr {$argc > 0 ? $argv : [dict keys $trials]}]
foreach name $names {
    if {![dict exists $trials $name]} {
        puts stderr "trials: no trial $name"
        exit 1
    }
}
foreach name $names {
    lassign [dict get $trials $name] changes adjust
    run_trial $blocks $name $changes $adjust
}
