# Sense lag measurement tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
set deck [file join $root benches senselag.sp]
if {[llength $argv] > 0} { set deck [lindex $argv 0] }
if {[auto_execok ngspice] eq ""} {
    puts stderr "senselag tests: ngspice is not installed"
    exit 1
}
set work [file join $root build tests senselag]
file mkdir $work

# Read the deck and find its front end
set channel [open $deck]
set lines [split [read $channel] \n]
close $channel
set first [lsearch -exact $lines "* Front end"]
set last [lsearch -glob $lines "cclock_load *"]
if {$first < 0 || $last < $first} {
    puts stderr "senselag tests: no front end found in $deck"
    exit 1
}

# Build an ideal ring pair in place of the front end. Its f_OUT follows
# the divided VOUT through a first-order lag with one tau per step, so
# every step has the answer 2.303 tau. The phases are integrated on 1 F,
# so the tolerance must be tight.
proc stand_in {taus out_rate tap} {
    lassign $taus tau0 tau1 tau2 tau3 tau4
    set tau "time<380n ? $tau0 : time<560n ? $tau1 : time<740n ? $tau2 : time<920n ? $tau3 : $tau4"
    return [join [list \
        ".param vdd=1.8" \
        ".options reltol=1e-7" \
        "rload vout 0 100k" \
        "bdivide divided 0 v=4/7*v(vout)" \
        "blag divided lagged i=(v(divided)-v(lagged))/(1e12*($tau))" \
        "clag lagged 0 1p" \
        "bphase_out 0 phase_out i=$out_rate*160e6*(1+4.08*(v(lagged)-0.8))" \
        "cphase_out phase_out 0 1" \
        "bphase_ref 0 phase_ref i=160e6" \
        "cphase_ref phase_ref 0 1" \
        "btap0 $tap 0 v=vdd/2*(1+sin(2*pi*v(phase_out)))" \
        "bclock ck_ref 0 v=vdd/2*(1+sin(2*pi*v(phase_ref)))" \
        ] \n]
}

# Run one case and return its printed figures
proc run_case {name taus {out_rate 1} {tap tap0} {saved "v(vout)"}} {
    global lines first last work
    set text [join [concat \
        [lrange $lines 0 [expr {$first - 1}]] \
        [list [stand_in $taus $out_rate $tap]] \
        [lrange $lines [expr {$last + 1}] end]] \n]
    set text [string map [list "v(half) v(vout)" "v(half) $saved"] $text]
    set path [file join $work $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set status 0
    if {[catch {exec ngspice -b $path 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set figures [dict create exit $status error [lindex [regexp -inline -line {^Error: sense lag: .*$} $output] 0]]
    foreach line [split $output \n] {
        if {[regexp {^(lag_ns|lag_small_ns|lag_small_tau_ns|ratio_high|vout_high_v|ratio_low|vout_low_v) = (\S+)$} \
                $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

# Compare figures with their expected values
set failed 0
proc check {name figures expected} {
    global failed
    set problems {}
    foreach {figure value tolerance} $expected {
        if {![dict exists $figures $figure]} {
            lappend problems "$figure missing"
        } elseif {abs([dict get $figures $figure] - $value) > $tolerance} {
            lappend problems "$figure [dict get $figures $figure], expected $value"
        }
    }
    if {[dict get $figures exit] != 0} {
        lappend problems "exit [dict get $figures exit]"
    }
    if {[llength $problems] == 0} {
        puts "senselag tests: $name passed ([dict remove $figures exit error])"
    } else {
        incr failed
        puts "senselag tests: $name FAILED: [join $problems {; }]"
    }
}

# Check known lags, and the worst picked in every order
set long [expr {2.3026 * 10}]
set short [expr {2.3026 * 4}]
# The stand-in's f_OUT/f_REF is 1 + 4.08 (4/7 VOUT - 0.8), so 1.3497 at 1.55 V and 0.6503 at 1.25 V
check tau_10ns [run_case tau_10ns {10n 10n 10n 10n 10n}] [list lag_ns $long 2 lag_small_ns $long 2 \
    lag_small_tau_ns 10 1.5 \
    ratio_high 1.3497 0.005 vout_high_v 1.55 0.001 ratio_low 0.6503 0.005 vout_low_v 1.25 0.001]
check tau_4ns [run_case tau_4ns {4n 4n 4n 4n 4n}] [list lag_ns $short 2 lag_small_ns $short 2 \
    lag_small_tau_ns 4 1.5]
check large_slow [run_case large_slow {4n 10n 4n 4n 4n}] [list lag_ns $long 2 lag_small_ns $short 2 \
    lag_small_tau_ns 4 1.5]

# The time constant is the mean of the two small steps, so one slow step gives 7 ns either way
check small_first_slow [run_case small_first_slow {4n 4n 4n 10n 4n}] [list lag_ns $long 2 lag_small_ns $long 2 \
    lag_small_tau_ns 7 1.5]
check small_last_slow [run_case small_last_slow {4n 4n 4n 4n 10n}] [list lag_ns $long 2 lag_small_ns $long 2 \
    lag_small_tau_ns 7 1.5]
check step [run_case step {0.1n 0.1n 0.1n 0.1n 0.1n}] [list lag_ns 4 3 lag_small_ns 4 3]

# Check that a stopped OUT ring, or one with no tap 0 or no VOUT saved, stops ngspice before any
# figure
proc check_fails {name figures expected} {
    global failed
    set status [dict get $figures exit]
    set error [dict get $figures error]
    dict unset figures exit
    dict unset figures error
    if {$status != 0 && [dict size $figures] == 0 && [string match "$expected*" $error]} {
        puts "senselag tests: $name passed (exit $status, no figure printed, $error)"
    } else {
        incr failed
        puts "senselag tests: $name FAILED: exit $status, printed $figures, said \"$error\""
    }
}
check_fails stopped [run_case stopped {10n 10n 10n 10n 10n} 0] "Error: sense lag: a ring stopped"
check_fails no_tap [run_case no_tap {10n 10n 10n 10n 10n} 1 tap1] "Error: sense lag: no v(tap0)"
check_fails no_vout [run_case no_vout {10n 10n 10n 10n 10n} 1 tap0 ""] "Error: sense lag: no v(vout)"

puts "senselag tests: [expr {$failed ? "$failed failed" : "all passed"}]"
exit [expr {$failed > 0}]
