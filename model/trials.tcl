# Loop model trials of the droop and light-load levers

source [file join [file dirname [info script]] loop_runs.tcl]

# Block figures per corner, copied from the model bench's printout
# wide_clamp and narrow_clamp come from signoff sim signoff/demi_droop.toml model --corner X on the
# schematics, wide_clamp at commit 9ff8e4e, narrow_clamp after the clamp moved to 0.7 and 1.3 of
# the rest current (commit 5f5bd28). drawn_core comes from the same bench on commit 54a56ee with
# the extracted ddr_vi_pair and ddr_vco_pair, the cold_high sets with --at vdd=1.98 --at temp=-40.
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
    drawn_core {
        tt {vdd 1.80 f0 137.634e6 rest_ratio 1.0052 kvco 313.625e6 fmin_ratio 0.731093
            fmax_ratio 1.18168 ratio_low 0.749415 v_ratio_low 1.25 ratio_high 1.17602
            v_ratio_high 1.54994 duty0 0.492654 duty2 0.505652 spacing 0.172324
            tau_sense 10.32e-9 r_unit 2286.98 r_unit_low 2681.53 c_out 199.985e-12 iq 317.087e-6}
        ss {vdd 1.62 f0 94.6065e6 rest_ratio 1.01608 kvco 259.815e6 fmin_ratio 0.739504
            fmax_ratio 1.17363 ratio_low 0.742459 v_ratio_low 1.25 ratio_high 1.17302
            v_ratio_high 1.54994 duty0 0.494954 duty2 0.491907 spacing 0.181578
            tau_sense 11.0394e-9 r_unit 2775.33 r_unit_low 3577.95 c_out 224.391e-12 iq 209.48e-6}
        ff {vdd 1.98 f0 157.789e6 rest_ratio 1.00079 kvco 353.3e6 fmin_ratio 0.692895
            fmax_ratio 1.22251 ratio_low 0.769243 v_ratio_low 1.24999 ratio_high 1.20422
            v_ratio_high 1.54993 duty0 0.494085 duty2 0.520206 spacing 0.17643
            tau_sense 13.6486e-9 r_unit 1990.47 r_unit_low 2229.98 c_out 176.867e-12 iq 439.084e-6}
        tt_cold_high {vdd 1.98 f0 131.867e6 rest_ratio 1.01957 kvco 350.225e6 fmin_ratio 0.716473
            fmax_ratio 1.21624 ratio_low 0.722539 v_ratio_low 1.25 ratio_high 1.19172
            v_ratio_high 1.54994 duty0 0.498268 duty2 0.504279 spacing 0.178948
            tau_sense 11.7612e-9 r_unit 2174.84 r_unit_low 2562.35 c_out 199.985e-12 iq 328.411e-6}
        ss_cold_high {vdd 1.98 f0 106.488e6 rest_ratio 1.01837 kvco 308.375e6 fmin_ratio 0.720959
            fmax_ratio 1.21765 ratio_low 0.728088 v_ratio_low 1.25 ratio_high 1.1885
            v_ratio_high 1.54994 duty0 0.496884 duty2 0.498871 spacing 0.174987
            tau_sense 11.1967e-9 r_unit 2408.14 r_unit_low 2880.02 c_out 224.391e-12 iq 270.951e-6}
        ff_cold_high {vdd 1.98 f0 161.914e6 rest_ratio 1.01706 kvco 417.9e6 fmin_ratio 0.710328
            fmax_ratio 1.21943 ratio_low 0.712165 v_ratio_low 1.24999 ratio_high 1.19571
            v_ratio_high 1.54993 duty0 0.496476 duty2 0.507628 spacing 0.18216
            tau_sense 9.69734e-9 r_unit 1955.6 r_unit_low 2259.59 c_out 176.867e-12 iq 401.297e-6}
    }
}

# Trials: controller parameters, then block changes as factors (kvco, tau_sense) or values
# The schematic core's trials start from the first cut's controller.
set schematic_trials {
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

# The drawn core's trials start from the controller of commit 54a56ee, whose p is linear in the
# error down to the deadband.
set drawn_trials {
    base          {}                                       {}
    kp_8          {KP 2048}                                {}
    cap_8         {P_CAP 8 P_SHIFT 3}                      {}
    cap_16        {P_CAP 16 P_SHIFT 4}                     {}
    cap_32        {P_CAP 32 P_SHIFT 5}                     {}
    knee_3        {KP_KNEE 3}                              {}
    knee_6        {KP_KNEE 6}                              {}
    knee_8        {KP_KNEE 8}                              {}
    knee_10       {KP_KNEE 10}                             {}
    knee_4_kp_24  {KP_KNEE 4 KP 6144}                      {}
    knee_6_kp_20  {KP_KNEE 6 KP 5120}                      {}
    knee_6_kp_24  {KP_KNEE 6 KP 6144}                      {}
    knee_6_kp_32  {KP_KNEE 6 KP 8192}                      {}
    base_lag_2    {}                                       {tau_sense 2.0}
    knee_6_lag_2  {KP_KNEE 6}                              {tau_sense 2.0}
    knee_6_kp_20_lag_2 {KP_KNEE 6 KP 5120}                 {tau_sense 2.0}
    knee_6_kp_20_double {KP_KNEE 6 KP 5120 DOUBLE_DECAY 1} {}
    knee_6_kp_20_double_lag_2 {KP_KNEE 6 KP 5120 DOUBLE_DECAY 1} {tau_sense 2.0}
    rtl_lag_4     {KP_KNEE 6 KP 5120 DOUBLE_DECAY 1}         {tau_sense 4.0}
    rtl_cap_8     {KP_KNEE 6 KP 5120 DOUBLE_DECAY 1 P_CAP 8 P_SHIFT 3} {}
    rtl_kp_10     {KP_KNEE 6 KP 2560 DOUBLE_DECAY 1}         {}
    rtl_cap_8_kp_24 {KP_KNEE 6 KP 6144 DOUBLE_DECAY 1 P_CAP 8 P_SHIFT 3} {}
    rtl_cap_6     {KP_KNEE 6 KP 6827 DOUBLE_DECAY 1 P_CAP 6 P_SHIFT 3} {}
    rtl_bound     {KP_KNEE 6 KP 5120 DOUBLE_DECAY 1 DOWN_BOUND 1} {}
    rtl_bound_lag_4 {KP_KNEE 6 KP 5120 DOUBLE_DECAY 1 DOWN_BOUND 1} {tau_sense 4.0}
}

# Starting controller and trial list of each block set
set first_cut {G_MAX 64 P_KNEE 6 FALL 2 KP 2048 P_BY_CODE 0 P_CAP 127 P_SHIFT 3 CODE_FLOOR 4 KP_KNEE 0
               DOUBLE_DECAY 0 DOWN_BOUND 0}
set starts [dict create wide_clamp $first_cut narrow_clamp $first_cut \
                drawn_core {KP 4096 KP_KNEE 0 DOUBLE_DECAY 0 DOWN_BOUND 0}]
set trial_lists [dict create wide_clamp $schematic_trials narrow_clamp $schematic_trials \
                     drawn_core $drawn_trials]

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

    # Keep the ring law of the schematic sets linear up to the clamps
    # Those sets predate the ring points that senselag measures, so each clamp becomes a point
    # where the line through the rest ratio meets it.
    if {![dict exists $figures ratio_low]} {
        set rest [expr {[dict exists $figures rest_ratio] ? [dict get $figures rest_ratio] : 1.0}]
        set slope [expr {[dict get $figures kvco] / [dict get $figures f0]}]
        foreach {side clamp} {low fmin_ratio high fmax_ratio} {
            dict set figures ratio_$side [dict get $figures $clamp]
            dict set figures v_ratio_$side [expr {1.40 + ([dict get $figures $clamp] - $rest) / $slope}]
        }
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
    global block_sets starts
    set corners [dict get $block_sets $blocks]
    set parameters [dict merge [dict get $starts $blocks] $changes]
    set work [file normalize [file join build model_trials $blocks $name]]
    file delete -force $work
    file mkdir $work
    set image [looprun::compile $work $parameters]
    set results [dict create]
    dict for {corner figures} $corners {
        puts "trials: $name at $corner"
        set vdd [dict get $figures vdd]
        set block [block_arguments $figures $adjust]
        set result [dict create]
        if {[catch {
            set preset [dict get [looprun::loadstep_settings [file join $looprun::root benches loadstep.sp] \
                                      $vdd] preset]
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
        if {$blocks eq "drawn_core"} {
            dict set result release_settle_us [expr {[looprun::release $work $image $block $vdd] * 1e6}]
        }
        dict set results $corner $result
    }

    # One row of droops and worst ripples, then each corner in full
    set row [list $name $changes $adjust]
    dict for {corner result} $results {
        lappend row [dict get $result droop]
    }
    lappend row [worst_corner $results ripple_5ma] [worst_corner $results ripple_light]
    set handle [open [file join $work result.txt] w]
    puts $handle [join $row " | "]
    dict for {corner result} $results {
        puts $handle "$corner: $result"
    }
    close $handle
    puts "trial ($blocks): [join $row { | }]"
    dict for {corner result} $results {
        puts "trial ($blocks): $name at $corner: $result"
    }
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
set trials [dict create]
foreach {name parameters adjust} [dict get $trial_lists $blocks] {
    dict set trials $name [list $parameters $adjust]
}
set names [expr {$argc > 0 ? $argv : [dict keys $trials]}]
foreach name $names {
    if {![dict exists $trials $name]} {
        puts stderr "trials: no trial $name for $blocks"
        exit 1
    }
}
foreach name $names {
    lassign [dict get $trials $name] changes adjust
    run_trial $blocks $name $changes $adjust
}
