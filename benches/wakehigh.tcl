# Wake from VIN, most skewed trim sample

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib figures.tcl]

# Fail with a message
proc fail {message} {
    puts stderr "wakehigh: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this bench through signoff"
    }
}
foreach tool {ngspice timeout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
set work $env(SIGNOFF_DIR)

# Sample and its found codes
# Sample 6 of the vcopair mismatch run at tt needs the widest trim of the 20 samples (its
# untrimmed f_OUT/f_REF error is -21.9 %), so its codes are the worst skew that a part is
# trimmed to. The wake runs with that sample's mismatch and holds its codes, as a part does.
set sample 6
set trim_ref_code 15
set trim_out_code 0

# Read a deck with its includes in line and $ROOT filled in
proc inline {path} {
    global root
    if {[catch {open $path} handle]} {
        fail "cannot read $path"
    }
    set lines [split [read $handle] \n]
    close $handle
    set out {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            lappend out {*}[inline [file join [file dirname $path] $name]]
        } else {
            lappend out [string map [list {$ROOT} $root] $line]
        }
    }
    return $out
}

# Write the deck
# ngspice keeps the first seed option and the last value of a parameter, so the seed goes ahead
# of the corner's header and the mismatch switch and codes after the deck's own.
set lines [inline [file join $root benches wakehigh.sp]]
set body [lsearch -all -inline -not -regexp [lrange $lines 1 end] {^\s*\.end\s*$}]
set deck [file join $work wakehigh.sp]
set handle [open $deck w]
puts $handle "[lindex $lines 0], mismatch sample $sample"
puts $handle ".option seed=$sample"
puts $handle ".include \"$env(SIGNOFF_HEADER)\""
puts $handle ".include \"$env(SIGNOFF_NETLIST)\""
puts $handle [join $body \n]
puts $handle ".param MC_MM_SWITCH=1"
puts $handle ".param trim_ref_code=$trim_ref_code trim_out_code=$trim_out_code"
puts $handle ".end"
close $handle

set handle [open [file join $work .spiceinit] w]
puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
puts $handle "setcs sourcepath = ( \$sourcepath '$root' )"
close $handle

# Run it
puts "wakehigh: sample $sample, trim_ref $trim_ref_code, trim_out $trim_out_code at $env(SIGNOFF_CORNER)"
cd $work
set status [catch {exec timeout 1800 ngspice -b $deck 2>@1} output]
set handle [open $deck.log w]
puts $handle $output
close $handle
if {$status || [regexp -line {^(Error|ERROR).*$} $output]} {
    fail "ngspice failed; see $deck.log"
}
if {[catch {figures::read $output {vout_start_v vout_end_v wake_us}} figures]} {
    fail $figures
}
dict for {name value} $figures {
    puts "$name = $value"
}
puts "mismatch_sample = $sample"
puts "trim_skew = [expr {$trim_ref_code - $trim_out_code}]"
