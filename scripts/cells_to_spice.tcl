# Gate netlist to SPICE

# Usage: tclsh scripts/cells_to_spice.tcl NETLIST.v KIT.spice OUTPUT.spice
# Writes .subckt MODULE_kit vin vss PORTS..., with every cell's power pins on vin and vss.
if {[llength $argv] != 3} {
    puts stderr "usage: cells_to_spice.tcl NETLIST.v KIT.spice OUTPUT.spice"
    exit 1
}
lassign $argv verilog_path kit_path output_path

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Make a Verilog net name a SPICE node name
proc node_name {name} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    return [regsub -all {[^A-Za-z0-9_]} $name _]
}

# Read the port order of every kit cell
set ports [dict create]
foreach line [split [regsub -all {\n\+} [slurp $kit_path] " "] \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set ports $cell [regexp -all -inline {\S+} $pins]
    }
}

# Read the module and its instances
set text [slurp $verilog_path]
if {![regexp {module\s+(\w+)\s*\(([^)]*)\)\s*;} $text -> module module_ports]} {
    puts stderr "cells_to_spice: no module header in $verilog_path"
    exit 1
}
set module_ports [lmap port [split $module_ports ,] {node_name $port}]
if {[regexp {\massign\M} $text]} {
    puts stderr "cells_to_spice: $verilog_path has assign statements, which would need ideal wires"
    exit 1
}

set lines [list "* $module mapped to kit cells, written by scripts/cells_to_spice.tcl from $verilog_path" \
               ".subckt ${module}_kit vin vss [join $module_ports]"]
set count 0
set open 0
foreach {whole cell instance body} [regexp -all -inline {(?w)^\s*(\w+)\s+(\S+)\s*\(([^;]*)\);} $text] {
    if {$cell eq "module"} {
        continue
    }
    if {![dict exists $ports $cell]} {
        puts stderr "cells_to_spice: $cell is not in $kit_path"
        exit 1
    }
    set connections [dict create]
    foreach {match pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
        if {[string trim $net] eq ""} {
            set net "open[incr open]"
        }
        dict set connections $pin [node_name $net]
    }

    # Order the nets as the kit cell's ports, supplies from vin and vss
    set nodes {}
    foreach pin [dict get $ports $cell] {
        switch -- $pin {
            VPWR - VPB { lappend nodes vin }
            VGND - VNB { lappend nodes vss }
            default {
                if {[dict exists $connections $pin]} {
                    lappend nodes [dict get $connections $pin]
                } elseif {$pin in {X Y Q Q_N HI LO COUT SUM}} {
                    lappend nodes "open[incr open]"
                } else {
                    puts stderr "cells_to_spice: $instance ($cell) leaves its input $pin unconnected"
                    exit 1
                }
            }
        }
    }
    lappend lines "x[node_name $instance] [join $nodes] $cell"
    incr count
}
if {$count == 0} {
    puts stderr "cells_to_spice: no kit cell in $verilog_path"
    exit 1
}
lappend lines ".ends ${module}_kit"

set handle [open $output_path w]
puts $handle [join $lines \n]
close $handle
puts "cells_to_spice: $count cells written to $output_path"
