# ddr_vi_pair layout

# Device sizes: kind, width and length in um
set size(mirror)    {pfet 1 0.5}
set size(pd_p)      {pfet 1 0.15}
set size(pd_n)      {nfet 0.5 0.15}
set size(foot)      {nfet 2 0.15}
set size(ceiling)   {nfet 1 2}
set size(catch)     {nfet 0.5 0.5}
set size(throttle)  {nfet 0.5 0.25}
set size(degen)     {res 0.35 3}

# Each converter is four parallel 0.9/4 lvt segments
set size(converter) {lvt 0.9 4}

# Unit counts
set count(rise) 3
set count(floor) 7
set count(ceiling) 5
set count(bias) 3
set count(excess_copy) 3
set count(level) 10
set count(throttle) 5

# Wiring grid in um; a pfet cell already carries its well edge
array set device_gap {pfet 0 nfet 0.4 lvt 0.4 res 0.4}
set track_pitch 0.5
set track_clear 0.6
set tap_clear 0.7
set row_gap 1.0
set spine_pitch 0.8
set stagger 1.2

set cell ddr_vi_pair
set ports {vin vss pd pdb div_ref div_out i_ref i_out}

# Vertical metal3 spines, left to right, REF and OUT nets mirrored about the middle
set spines {vss pd bias_n catch source_ref div_ref ceil_ref i_ref head_ref
    head_out i_out ceil_out div_out source_out floor_out catch_mid pdb vin}

# Paint one rectangle in um
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Draw stacked vias at a point
proc via12 {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via23 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.15}] [expr {$x + 0.185}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Generate a kit device once and note its terminal boxes
proc device {key flip} {
    global size device_cache
    if {[info exists device_cache($key,$flip)]} {
        return $device_cache($key,$flip)
    }
    lassign $size($key) kind width length
    set top [expr {$flip ? 0 : 1}]
    switch $kind {
        pfet {set generator sky130_fd_pr__pfet_01v8; set contact pdiffc}
        nfet {set generator sky130_fd_pr__nfet_01v8; set contact ndiffc}
        lvt  {set generator sky130_fd_pr__nfet_01v8_lvt; set contact ndiffc}
        res  {set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]}
    }
    if {$kind eq "res"} {
        set name [magic::gencell_makecell sky130::$generator w $width l $length guard 0]
    } else {
        set name [magic::gencell_makecell sky130::$generator w $width l $length nf 1 \
            guard 0 topc $top botc [expr {1 - $top}] viasrc 0 viadrn 0 viagate 0]
    }

    # Find the terminals inside the generated cell. The kit's generators read
    # the box in internal units, so microns are set only while probing.
    load $name
    units microns
    select top cell
    lassign [box values] x0 y0 x1 y1
    if {$kind eq "res"} {
        box values ${x0}um 0um ${x1}um ${y1}um
        select clear
        select area metal1
        set first [select bbox]
        box values ${x0}um ${y0}um ${x1}um 0um
        select clear
        select area metal1
        set second [select bbox]
        set gate {}
    } else {
        box values ${x0}um ${y0}um 0um ${y1}um
        select clear
        select area $contact
        set first [select bbox]
        box values 0um ${y0}um ${x1}um ${y1}um
        select clear
        select area $contact
        set second [select bbox]
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        select clear
        select area polycont
        set gate [select bbox]
    }
    select clear
    units internal
    load ${::cell}_draw
    set device_cache($key,$flip) [list $name $kind [list $x0 $y0 $x1 $y1] $gate $first $second]
    return $device_cache($key,$flip)
}

# Join a terminal to the track of its net on one side of the row
proc stub {net terminal side row pad} {
    global tracks track_at
    lassign $terminal x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    set y [expr {($y0 + $y1) / 2.0}]
    if {![info exists track_at($row,$side,$net)]} {
        error "row $row has no $side track for $net"
    }
    set ty $track_at($row,$side,$net)

    # Cover contacts with mcon and metal1
    if {$pad} {
        rect viali $x0 $y0 $x1 $y1
        rect m1 [expr {$x0 - 0.06}] [expr {$y0 - 0.03}] [expr {$x1 + 0.06}] [expr {$y1 + 0.03}]
    }
    if {$ty > $y} {
        rect m1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$ty + 0.16}]
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$ty - 0.16}] [expr {$x + 0.145}] $y
    }
    via12 $x $ty
    lappend tracks($net,$ty) $x
}

# Draw a tap strip of contacts and keep it for its spine
proc tap {kind net x0 x1 y} {
    global taps
    if {$kind eq "n"} {
        set contact nsc
        set diffusion nsd
    } else {
        set contact psc
        set diffusion psd
    }
    rect $contact $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect li [expr {$x0 - 0.08}] [expr {$y - 0.085}] [expr {$x1 + 0.08}] [expr {$y + 0.085}]
    rect $diffusion [expr {$x0 - 0.12}] [expr {$y - 0.085}] [expr {$x1 + 0.12}] [expr {$y + 0.085}]
    rect viali $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect m1 [expr {$x0 - 0.06}] [expr {$y - 0.115}] [expr {$x1 + 0.06}] [expr {$y + 0.115}]
    lappend taps [list $net $x0 $x1 $y]
}

# Place one device row centred on x = 0
#   Each entry is {size gate first second} or {space um}; a resistor has no
#   gate, and its first end faces the gate side. A flipped row has its gates below.
#   With shared_y the first source/drain track sits there, above the row,
#   and the row moves right by offset so that its stubs miss those above.
proc row {row top flip entries gate_nets sd_nets {shared_y {}} {offset 0}} {
    global track_at track_pitch track_clear tap_clear device_gap

    # Measure the row
    set up 0
    set down 0
    set width 0
    set gap 0
    foreach entry $entries {
        if {[lindex $entry 0] eq "space"} {
            set width [expr {$width + [lindex $entry 1]}]
            continue
        }
        lassign [device [lindex $entry 0] $flip] device_cell kind bbox
        lassign $bbox x0 y0 x1 y1
        set up [expr {max($up, $y1)}]
        set down [expr {max($down, -$y0)}]
        set gap $device_gap($kind)
        set width [expr {$width + $x1 - $x0 + $gap}]
    }
    set width [expr {$width - $gap}]
    set gate_span [expr {$track_clear + ([llength $gate_nets] - 1) * $track_pitch}]
    set sd_span [expr {$track_clear + ([llength $sd_nets] - 1) * $track_pitch}]

    # Set the origin and the tracks
    if {!$flip} {
        set y [expr {$top - 0.2 - $tap_clear - $gate_span - $up}]
        set gate_dir 1
        set tap_y [expr {$y + $up + $gate_span + $tap_clear}]
        set bottom [expr {$y - $down - $sd_span - $track_pitch / 2.0}]
    } else {
        if {$shared_y ne {}} {
            set y [expr {$shared_y - $track_clear - $up}]
        } else {
            set y [expr {$top - $track_pitch / 2.0 - $sd_span - $up}]
        }
        set gate_dir -1
        set tap_y [expr {$y - $down - $gate_span - $tap_clear}]
        set bottom [expr {$tap_y - 0.2}]
    }
    set index 0
    foreach net $gate_nets {
        set edge [expr {$gate_dir > 0 ? $up : $down}]
        set track_at($row,gate,$net) \
            [expr {$y + $gate_dir * ($edge + $track_clear + $index * $track_pitch)}]
        incr index
    }
    set index 0
    foreach net $sd_nets {
        set edge [expr {$gate_dir > 0 ? $down : $up}]
        set track_at($row,sd,$net) \
            [expr {$y - $gate_dir * ($edge + $track_clear + $index * $track_pitch)}]
        incr index
    }

    # Place devices and wire each terminal
    set x [expr {$offset - $width / 2.0}]
    foreach entry $entries {
        lassign $entry key gate first second
        if {$key eq "space"} {
            set x [expr {$x + $gate}]
            continue
        }
        lassign [device $key $flip] device_cell kind bbox gate_box first_box second_box
        lassign $bbox x0 y0 x1 y1
        set cx [expr {$x - $x0}]
        box values 0um 0um 0um 0um
        getcell $device_cell child 0 0 parent ${cx}um ${y}um
        set shift [list $cx $y $cx $y]
        set first_box [lmap a $first_box b $shift {expr {$a + $b}}]
        set second_box [lmap a $second_box b $shift {expr {$a + $b}}]
        if {$kind eq "res"} {
            stub $first $first_box gate $row 0
            stub $second $second_box sd $row 0
        } else {
            stub $gate [lmap a $gate_box b $shift {expr {$a + $b}}] gate $row 1
            stub $first $first_box sd $row 1
            stub $second $second_box sd $row 1
        }
        set x [expr {$cx + $x1 + $device_gap($kind)}]
    }
    puts "$::cell: row $row, [llength $entries] places, [format %.2f $width] um wide"

    # Tie the well or the substrate
    set left [expr {$offset - $width / 2.0}]
    set right [expr {$offset + $width / 2.0}]
    if {[lindex [device [lindex $entries 0 0] $flip] 1] eq "pfet"} {
        tap n vin $left $right $tap_y
        rect nwell [expr {$left - 0.4}] [expr {$y - $down}] [expr {$right + 0.4}] [expr {$tap_y + 0.5}]
    } else {
        tap p vss $left $right $tap_y
    }
    return $bottom
}

# Build entries in alternating pairs
proc pairs {count a b} {
    set entries {}
    for {set i 0} {$i < $count} {incr i} {
        lappend entries $a $b
    }
    return $entries
}

cellname create ${cell}_draw
load ${cell}_draw
set taps {}

# PMOS mirror row: REF and OUT units interleaved, OUT heads in the middle
set pmos [list {mirror head_ref vin bias_n} {mirror head_ref vin catch}]
lappend pmos {*}[pairs $count(floor) {mirror head_ref vin head_ref} {mirror head_ref vin floor_out}]
lappend pmos {*}[pairs $count(rise) {mirror head_ref vin head_ref} {mirror head_out vin head_out}]
lappend pmos {mirror head_ref vin ceil_ref} {mirror head_out vin ceil_out}
lappend pmos {*}[pairs $count(rise) {mirror head_ref vin i_ref} {mirror head_out vin i_out}]
lappend pmos {*}[pairs $count(floor) {mirror head_ref vin i_ref} {mirror head_ref vin i_out}]
lappend pmos {pd_p pd vin pdb}
set bottom [row pmos 0 0 $pmos {head_ref head_out pd} \
    {vin head_ref head_out bias_n catch floor_out ceil_ref ceil_out i_ref i_out pdb}]

# NMOS clamp row: ceiling, excess and catch units of both sides interleaved
set clamp [list {catch catch ceil_ref vin}]
lappend clamp {*}[pairs $count(ceiling) {ceiling bias_n vss ceil_ref} {ceiling bias_n vss ceil_out}]
lappend clamp {ceiling ceil_ref vss ceil_ref} {*}[lrepeat $count(bias) {ceiling bias_n vss bias_n}] \
    {ceiling ceil_out vss ceil_out}
lappend clamp {*}[pairs $count(excess_copy) {ceiling ceil_ref vss i_ref} {ceiling ceil_out vss i_out}]
lappend clamp {catch catch ceil_out vin}
set bottom [row clamp [expr {$bottom - $row_gap}] 0 $clamp {bias_n ceil_ref ceil_out catch} \
    {vss ceil_ref ceil_out bias_n i_ref i_out vin}]

# Catch bias stack
set level [lrepeat $count(level) {catch catch catch_mid catch}]
lappend level {*}[lrepeat $count(level) {ceiling catch_mid vss catch_mid}]
set bottom [row level [expr {$bottom - $row_gap}] 0 $level {catch catch_mid} {catch catch_mid vss}]

# OUT head throttle and power-down inverter
set throttle [lrepeat $count(throttle) {throttle vin head_out floor_out}]
lappend throttle {pd_n pd vss pdb}
set bottom [row throttle [expr {$bottom - $row_gap}] 0 $throttle {vin pd} {head_out floor_out pdb vss}]

# Converter quad: ABBA over BAAB with dummies, sharing one channel
set ref {converter div_ref source_ref head_ref}
set out {converter div_out source_out head_out}
set dummy {converter vss vss vss}
set channel {head_ref head_out source_ref source_out vss}
set bottom [row upper [expr {$bottom - $row_gap}] 0 [list $dummy $ref $out $out $ref $dummy] \
    {div_ref div_out vss} $channel]
set bottom [row lower {} 1 [list $dummy $out $ref $ref $out $dummy] \
    {div_ref div_out vss} [lreverse $channel] $track_at(upper,sd,vss) $stagger]

# Degeneration resistors between dummies, with the feet outside
set bottom [row degen [expr {$bottom - $row_gap}] 0 \
    [list {foot pdb vss degen_ref} {space 0.6} {degen - vss vss} {degen - source_ref degen_ref} \
        {degen - source_out degen_out} {degen - vss vss} {space 0.6} {foot pdb vss degen_out}] \
    {pdb vss source_ref source_out} {degen_ref degen_out vss}]

# Place the spines across the middle
set index 0
foreach net $spines {
    set spine($net) [expr {($index - ([llength $spines] - 1) / 2.0) * $spine_pitch}]
    incr index
}

# Check that every net with more than one track has a spine
foreach key [lsort [array names tracks]] {
    lassign [split $key ,] net y
    lappend track_y($net) $y
}
foreach net [array names track_y] {
    if {([llength $track_y($net)] > 1 || $net in $ports) && ![info exists spine($net)]} {
        error "net $net needs a spine"
    }
}

# Run each track to its spine
foreach key [lsort [array names tracks]] {
    lassign [split $key ,] net y
    set xs $tracks($key)
    if {[info exists spine($net)]} {
        lappend xs $spine($net)
        via23 $spine($net) $y
        lappend spine_y($net) $y
    }
    set xs [lsort -real $xs]
    rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
}

# Run the tap strips to their spines in metal1
foreach strip $taps {
    lassign $strip net x0 x1 y
    set x $spine($net)
    rect m1 [expr {min($x - 0.145, $x0)}] [expr {$y - 0.115}] [expr {max($x + 0.145, $x1)}] [expr {$y + 0.115}]
    via12 $x $y
    via23 $x $y
    lappend spine_y($net) $y
}

# Draw the spines
foreach net [lsort [array names spine_y]] {
    set ys [lsort -real $spine_y($net)]
    set x $spine($net)
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.4}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.4}]
    set spine_top($net) [expr {[lindex $ys end] + 0.4}]
}

# Label the ports in the schematic's order
set index 1
foreach net $ports {
    set x $spine($net)
    set y $spine_top($net)
    box values [expr {$x - 0.2}]um [expr {$y - 0.4}]um [expr {$x + 0.2}]um ${y}um
    label $net c metal3
    port make $index
    incr index
}

# Flatten and save
flatten $cell
load $cell
select top cell
units microns
puts "$cell: [box width] x [box height] um"
save $cell.mag
puts "$cell: saved [pwd]/$cell.mag"
quit -noprompt
