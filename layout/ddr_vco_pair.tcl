# ddr_vco_pair layout

# Device sizes: kind, width and length in um
set size(diode)   {nfet 0.95 0.75}
set size(mirror)  {nfet 0.75 0.75}
set size(bias)    {pfet 2.1 0.35}
set size(pd_p)    {pfet 0.42 0.15}
set size(pd_n)    {nfet 0.42 0.15}
set size(up)      {pfet 4 0.15}
set size(down)    {nfet 2 0.15}
set size(hold_p)  {pfet 0.42 0.15}
set size(hold_n)  {nfet 0.42 0.15}
set size(buf1_p)  {pfet 0.84 0.18}
set size(buf1_p2) {pfet 1.2 0.18}
set size(buf1_n)  {nfet 0.42 0.5}
set size(buf2_p)  {pfet 1.68 0.15}
set size(buf2_n)  {nfet 0.84 0.15}
set size(switch0) {nfet 0.42 0.15}
set size(switch1) {nfet 0.84 0.15}
set size(switch2) {nfet 1.68 0.15}
set size(switch3) {nfet 3.36 0.15}
set size(trim)    {cap 2.55 2.55}

# Starve devices in segments: 16/0.35 and 4.05/0.75 as two halves each,
# five times as many on stage 3
set size(top)     {pfet 8 0.35}
set size(bottom)  {nfet 2.025 0.75}
set count(segments) 2
set count(trimmed_segments) 10
set trimmed_stage 3

# Stages whose buffer drives a clock or tap; the other nodes carry only the
# first inverter of a buffer, which loads every node alike
set tapped {0 2}

# Stages whose hold device is a PMOS on pdb; the others hold low on pd
set hold_high {0 2}

# Bands from the top, folded so that no ring node spans more than two
set stage_order {0 4 1 3 2}

# Wiring grid in um; a pfet cell already carries its well edge
array set device_gap {pfet 0 nfet 0.4}
set track_pitch 0.5
set track_clear 0.6
set tap_clear 0.7
set row_gap 1.0
set spine_pitch 0.8
set cap_clear 1.5

# Trim array inside a ring of dummies, top row first: R or O for the ring,
# then the bit, and D for the split. The REF bank sits on the left and the
# OUT bank on the right, split by a grounded strip, since interleaved banks
# coupled the two trimmed nodes by 14 fF and pulled the rings together.
# Each bit of each bank has its centroid on the middle of its bank.
set trim_pattern {
    {R3 R2 R3 D O3 O2 O3}
    {R3 R1 R3 D O3 O1 O3}
    {R2 R0 R2 D O2 O0 O2}
    {R3 R1 R3 D O3 O1 O3}
    {R3 R2 R3 D O3 O2 O3}
}
set split_column 3
set trim_pitch {5.6 4.5}
set trim_clear 2.5

set cell ddr_vco_pair
set ports {vin vss pd i_ref i_out trim_ref3 trim_ref2 trim_ref1 trim_ref0
    trim_out3 trim_out2 trim_out1 trim_out0 ck_ref tap0 tap2}

# Spine columns of the REF half, mirrored for OUT; shared nets sit on the axis
set columns {
    {ref_0 ref_2 trim_ref0} {ref_1 ref_3 trim_ref1} {ref_4 trim_ref2}
    {buffer_mid_ref0 buffer_mid_ref1 buffer_mid_ref2 buffer_mid_ref3 buffer_mid_ref4 trim_ref3}
    {ck_ref buffer_ref2} bias_p_ref i_ref
}
set first_column 2.0
array set spine {vin -0.4 vss 0.4 pd -1.2 pdb 1.2}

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

proc via34 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Swap the REF and OUT names of a net
proc other {net} {
    array set special {ck_ref tap0 tap0 ck_ref buffer_ref2 tap2 tap2 buffer_ref2}
    if {[info exists special($net)]} {
        return $special($net)
    }
    return [string map {ref out out ref} $net]
}

proc pair {net} {
    return [list $net [other $net]]
}

# Mirror a half row about the axis, REF and OUT exchanged
proc mirror {entries} {
    set mirrored {}
    foreach entry [lreverse $entries] {
        lassign $entry key gate first second
        if {$key eq "space"} {
            lappend mirrored $entry
        } else {
            lappend mirrored [list $key [other $gate] [other $second] [other $first]]
        }
    }
    return $mirrored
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
        cap  {set generator sky130_fd_pr__cap_mim_m3_1}
    }
    if {$kind eq "cap"} {
        set name [magic::gencell_makecell sky130::$generator w $width l $length]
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
    if {$kind eq "cap"} {
        select clear
        select area mimcap
        set gate [select bbox]
        set first {}
        set second {}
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

# Place a generated cell with its origin at a point
proc place {name x y {orient 0}} {
    box values 0um 0um 0um 0um
    getcell $name $orient child 0 0 parent ${x}um ${y}um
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

# Width of a row of entries
proc row_width {entries flip} {
    global device_gap
    set width 0
    set gap 0
    foreach entry $entries {
        if {[lindex $entry 0] eq "space"} {
            set width [expr {$width + [lindex $entry 1]}]
            continue
        }
        lassign [device [lindex $entry 0] $flip] device_cell kind bbox
        lassign $bbox x0 y0 x1 y1
        set gap $device_gap($kind)
        set width [expr {$width + $x1 - $x0 + $gap}]
    }
    return [expr {$width - $gap}]
}

# Place one device row centred on x = 0
#   Each entry is {size gate first second} or {space um}. A flipped row has
#   its gates below and its source/drain tracks above. Each track holds one
#   net, or a REF net and its OUT twin, which keep to their own halves.
proc row {row top flip entries gate_nets sd_nets} {
    global track_at track_pitch track_clear tap_clear device_gap row_edge

    # Measure the row
    set up 0
    set down 0
    foreach entry $entries {
        if {[lindex $entry 0] eq "space"} {
            continue
        }
        lassign [device [lindex $entry 0] $flip] device_cell kind bbox
        lassign $bbox x0 y0 x1 y1
        set up [expr {max($up, $y1)}]
        set down [expr {max($down, -$y0)}]
    }
    set width [row_width $entries $flip]
    set gate_span [expr {$track_clear + ([llength $gate_nets] - 1) * $track_pitch}]
    set sd_span [expr {$track_clear + ([llength $sd_nets] - 1) * $track_pitch}]

    # Set the origin and the tracks
    if {!$flip} {
        set y [expr {$top - 0.2 - $tap_clear - $gate_span - $up}]
        set gate_dir 1
        set tap_y [expr {$y + $up + $gate_span + $tap_clear}]
        set bottom [expr {$y - $down - $sd_span - $track_pitch / 2.0}]
    } else {
        set y [expr {$top - $track_pitch / 2.0 - $sd_span - $up}]
        set gate_dir -1
        set tap_y [expr {$y - $down - $gate_span - $tap_clear}]
        set bottom [expr {$tap_y - 0.2}]
    }
    set index 0
    foreach nets $gate_nets {
        set edge [expr {$gate_dir > 0 ? $up : $down}]
        foreach net $nets {
            set track_at($row,gate,$net) \
                [expr {$y + $gate_dir * ($edge + $track_clear + $index * $track_pitch)}]
        }
        incr index
    }
    set index 0
    foreach nets $sd_nets {
        set edge [expr {$gate_dir > 0 ? $down : $up}]
        foreach net $nets {
            set track_at($row,sd,$net) \
                [expr {$y - $gate_dir * ($edge + $track_clear + $index * $track_pitch)}]
        }
        incr index
    }

    # Place devices and wire each terminal
    set x [expr {-$width / 2.0}]
    foreach entry $entries {
        lassign $entry key gate first second
        if {$key eq "space"} {
            set x [expr {$x + $gate}]
            continue
        }
        lassign [device $key $flip] device_cell kind bbox gate_box first_box second_box
        lassign $bbox x0 y0 x1 y1
        set cx [expr {$x - $x0}]
        place $device_cell $cx $y
        set shift [list $cx $y $cx $y]
        stub $gate [lmap a $gate_box b $shift {expr {$a + $b}}] gate $row 1
        stub $first [lmap a $first_box b $shift {expr {$a + $b}}] sd $row 1
        stub $second [lmap a $second_box b $shift {expr {$a + $b}}] sd $row 1
        set x [expr {$cx + $x1 + $device_gap($kind)}]
    }
    puts "$::cell: row $row, [llength $entries] places, [format %.2f $width] um wide"

    # Tie the well or the substrate
    set left [expr {-$width / 2.0}]
    set right [expr {$width / 2.0}]
    if {[lindex [device [lindex $entries 0 0] $flip] 1] eq "pfet"} {
        tap n vin $left $right $tap_y
        if {$flip} {
            rect nwell [expr {$left - 0.4}] [expr {$tap_y - 0.5}] [expr {$right + 0.4}] [expr {$y + $up}]
        } else {
            rect nwell [expr {$left - 0.4}] [expr {$y - $down}] [expr {$right + 0.4}] [expr {$tap_y + 0.5}]
        }
    } else {
        tap p vss $left $right $tap_y
    }
    set row_edge($row) [list $width $tap_y]
    return $bottom
}

# Build a common-centroid row: dummy, then ABBA groups, then dummy
proc centroid {count a b dummy} {
    set entries [list $dummy]
    for {set i 0} {$i < $count} {incr i 2} {
        lappend entries $a $b $b $a
    }
    lappend entries $dummy
    return $entries
}

# Set the spine columns
set index 0
foreach group $columns {
    foreach net $group {
        set spine($net) [expr {-$first_column - $index * $spine_pitch}]
        set spine([other $net]) [expr {$first_column + $index * $spine_pitch}]
    }
    incr index
}

cellname create ${cell}_draw
load ${cell}_draw
set taps {}
set top 0

# Bias PMOS row: diode units as A B B - A A B about the power-down PMOS
set pad [expr {([row_width {{bias - - -}} 0] - [row_width {{pd_p - - -}} 0]) / 2.0}]
set a {bias bias_p_ref vin bias_p_ref}
set b {bias bias_p_out bias_p_out vin}
set dummy {bias vin vin vin}
set bias_p [list $dummy $a $b $b [list space $pad] {pd_p pd vin pdb} [list space $pad] $a $a $b $dummy]
set bottom [row bias_p $top 0 $bias_p {bias_p_ref bias_p_out pd vin} {vin bias_p_ref bias_p_out pdb}]

# Bias NMOS row: mirror units likewise about the power-down NMOS, input diodes at the ends
set pad [expr {([row_width {{mirror - - -}} 1] - [row_width {{pd_n - - -}} 1]) / 2.0}]
set half [list {mirror vss vss vss} {diode i_ref i_ref vss} {mirror i_ref bias_p_ref vss} \
    {mirror i_out bias_p_out vss} {mirror i_out bias_p_out vss} [list space $pad]]
set bias_n [concat $half [list {pd_n pd vss pdb}] [mirror $half]]
set bottom [row bias_n [expr {$bottom - $row_gap}] 1 $bias_n \
    {i_ref i_out pd vss} {vss i_ref i_out bias_p_ref bias_p_out pdb}]

# Stage bands: REF stage k on the left, OUT stage k mirrored on the right,
# and their starve devices common-centroid between them
foreach k $stage_order {
    set in ref_$k
    set out ref_[expr {($k + 1) % 5}]
    set mid buffer_mid_ref$k
    set buffer [expr {$k == 0 ? "ck_ref" : "buffer_ref$k"}]
    set segments [expr {$k == $trimmed_stage ? $count(trimmed_segments) : $count(segments)}]
    set buffer_track [expr {$k in $tapped ? [list [pair $buffer]] : {}}]

    # PMOS row: buffers, hold, up device, top segments
    set half {}
    if {$k in $tapped} {
        lappend half [list buf2_p $mid vin $buffer]
    }
    lappend half [list [expr {$k == 2 ? "buf1_p2" : "buf1_p"}] $in vin $mid]
    if {$k in $hold_high} {
        lappend half [list hold_p pdb vin $out]
    }
    lappend half [list up $in $out top_ref$k]
    set starve [centroid $segments [list top bias_p_ref vin top_ref$k] \
        [list top bias_p_out top_out$k vin] {top vin vin vin}]
    set gates [list [pair $in] [pair $mid] bias_p_ref vin bias_p_out]
    if {$k in $hold_high} {
        lappend gates pdb
    }
    set bottom [row p$k [expr {$bottom - $row_gap}] 0 [concat $half $starve [mirror $half]] \
        $gates [concat [list [pair $out] top_ref$k vin top_out$k [pair $mid]] $buffer_track]]

    # NMOS row: buffers, hold, down device, bottom segments
    set half {}
    if {$k in $tapped} {
        lappend half [list buf2_n $mid vss $buffer]
    }
    lappend half [list buf1_n $in vss $mid]
    if {$k ni $hold_high} {
        lappend half [list hold_n pd vss $out]
    }
    lappend half [list down $in $out bottom_ref$k]
    set starve [centroid $segments [list bottom i_ref vss bottom_ref$k] \
        [list bottom i_out bottom_out$k vss] {bottom vss vss vss}]
    set gates [list [pair $in] [pair $mid] i_ref vss i_out]
    if {$k ni $hold_high} {
        lappend gates pd
    }
    set bottom [row n$k [expr {$bottom - $row_gap}] 1 [concat $half $starve [mirror $half]] \
        $gates [concat [list [pair $out] bottom_ref$k vss bottom_out$k [pair $mid]] $buffer_track]]
}


# Keep a channel for the trim top plates below the bands
set route_y [expr {$bottom - 0.8}]
set bottom [expr {$bottom - 1.6}]

# Trim switches, REF bits on the left
set half {}
set gates {}
set plates {}
foreach bit {3 2 1 0} {
    lappend half [list switch$bit trim_ref$bit vss plate_ref$bit]
    lappend gates [pair trim_ref$bit]
    lappend plates [pair plate_ref$bit]
}
lappend plates vss
set bottom [row switch [expr {$bottom - $row_gap}] 0 [concat $half [mirror $half]] $gates $plates]

# Lay out the trim array grid, with the dummy ring at index -1 and at the far end
lassign $trim_pitch pitch_x pitch_y
lassign [device trim 0] trim_cell - trim_box trim_capm
lassign $trim_box - - trim_x1 trim_y1
set columns_count [llength [lindex $trim_pattern 0]]
set rows_count [llength $trim_pattern]
set array_top [expr {$bottom - $trim_clear}]
set base_y [expr {$array_top - $trim_y1 - $rows_count * $pitch_y}]
proc unit_x {column} {
    global pitch_x columns_count
    return [expr {($column - ($columns_count - 1) / 2.0) * $pitch_x}]
}
proc unit_y {row} {
    global pitch_y base_y
    return [expr {$base_y + $row * $pitch_y}]
}
set left_capm [expr {[unit_x -1] + [lindex $trim_capm 0]}]
# Keep the collectors one spacing clear of the dummy cells. Drawn 0.1 um
# closer, the OUT collector touched the right-hand dummies and put the whole
# dummy ring on the OUT trimmed node, which LVS does not see, since it drops
# shorted dummies.
set collector [expr {[lindex $trim_box 0] + [unit_x -1] - 0.5}]
foreach bit {0 1 2 3} {
    set spine(plate_ref$bit) [expr {$left_capm - 1.34 - 0.2 - 0.1 - $bit * $spine_pitch}]
    set spine(plate_out$bit) [expr {-$spine(plate_ref$bit)}]
}

# Place the units; each top plate runs up (REF) or down (OUT) to a bus
# in the gap beside its row, and each bottom plate drops to a metal2
# track of its bit under the row
for {set row -1} {$row <= $rows_count} {incr row} {
    for {set column -1} {$column <= $columns_count} {incr column} {
        set x [unit_x $column]
        set y [unit_y $row]
        if {$column == $split_column && $row >= 0 && $row < $rows_count} {
            continue
        }
        place $trim_cell $x $y
        if {$row < 0 || $row == $rows_count || $column < 0 || $column == $columns_count} {
            rect m4 [expr {$x + 0.2}] [expr {$y - 0.3}] [expr {$x + 1.8}] [expr {$y + 0.3}]
            continue
        }
        set unit [lindex $trim_pattern [expr {$rows_count - 1 - $row}] $column]
        set ring [expr {[string index $unit 0] eq "R" ? "ref" : "out"}]
        set net plate_${ring}[string index $unit 1]
        set stub [expr {$x - 0.73}]
        if {$ring eq "ref"} {
            set bus [expr {$y + 1.865}]
            rect m4 [expr {$stub - 0.2}] $y [expr {$stub + 0.2}] [expr {$bus + 0.15}]
        } else {
            set bus [expr {$y - 1.865}]
            rect m4 [expr {$stub - 0.2}] [expr {$bus - 0.15}] [expr {$stub + 0.2}] $y
        }
        lappend bus_x($ring,$bus) $stub
        lappend row_nets($row) $net
        set unit_net($row,$column) $net
    }
}
for {set row 0} {$row < $rows_count} {incr row} {
    set nets [lsort -unique $row_nets($row)]
    for {set column 0} {$column < $columns_count} {incr column} {
        if {$column == $split_column} {
            continue
        }
        set index [lsearch $nets $unit_net($row,$column)]
        set y [expr {[unit_y $row] + ($index - ([llength $nets] - 1) / 2.0) * 0.6}]
        set x [expr {[unit_x $column] + 1.1}]
        via23 $x $y
        lappend tracks($unit_net($row,$column),$y) $x
    }
}

# Join the dummy ring in metal3 and tie it to vss
for {set column -1} {$column < $columns_count} {incr column} {
    foreach row [list -1 $rows_count] {
        set y [unit_y $row]
        rect m3 [expr {[unit_x $column] + $trim_x1}] [expr {$y - 1.0}] \
            [expr {[unit_x [expr {$column + 1}]] - $trim_x1}] [expr {$y + 1.0}]
    }
}
for {set row -1} {$row < $rows_count} {incr row} {
    foreach column [list -1 $columns_count] side {-1 1} {
        set x [expr {[unit_x $column] + $side * 1.4}]
        rect m3 [expr {$x - 0.6}] [expr {[unit_y $row] + $trim_y1}] \
            [expr {$x + 0.6}] [expr {[unit_y [expr {$row + 1}]] - $trim_y1}]
    }
}

# Shield the split between the banks with a grounded strip in metal3 and
# metal4, joined to the dummy rows above and below; dummy units there
# coupled the banks through their floating top plates
set x [unit_x $split_column]
set y0 [expr {[unit_y -1] + $trim_y1}]
set y1 [expr {[unit_y $rows_count] - $trim_y1}]
rect m3 [expr {$x - 0.6}] $y0 [expr {$x + 0.6}] $y1
rect m4 [expr {$x - 0.6}] $y0 [expr {$x + 0.6}] $y1
for {set row 0} {$row < $rows_count} {incr row} {
    via34 $x [unit_y $row]
}
set jog_y [expr {$bottom - 0.5}]
set tie_x [expr {[unit_x [expr {$columns_count / 2}]] + 1.1}]
set tie_y [unit_y $rows_count]
lappend spine_y(vss) $jog_y
rect m2 [expr {$spine(vss) - 0.15}] $tie_y [expr {$spine(vss) + 0.15}] $jog_y
rect m2 [expr {$spine(vss) - 0.15}] [expr {$tie_y - 0.15}] $tie_x [expr {$tie_y + 0.15}]
via23 $tie_x $tie_y
via23 $spine(vss) $jog_y

# Draw the top plate buses and their collectors, fed from the stage 3
# output through the channel below the bands
foreach ring {ref out} side {-1 1} {
    set x [expr {$side * -$collector}]
    set low $route_y
    foreach key [array names bus_x $ring,*] {
        set y [lindex [split $key ,] 1]
        set xs [lsort -real [concat $bus_x($key) $x]]
        rect m4 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
        set low [expr {min($low, $y)}]
    }
    rect m4 [expr {$x - 0.2}] [expr {$low - 0.15}] [expr {$x + 0.2}] [expr {$route_y + 0.2}]
    set net ${ring}_4
    rect m4 [expr {min($x, $spine($net)) - 0.2}] [expr {$route_y - 0.2}] \
        [expr {max($x, $spine($net)) + 0.2}] [expr {$route_y + 0.2}]
    via34 $spine($net) $route_y
    lappend spine_y($net) $route_y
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

# Run each track to its spine, and check that no two tracks touch
foreach key [lsort [array names tracks]] {
    lassign [split $key ,] net y
    set xs $tracks($key)
    if {[info exists spine($net)]} {
        lappend xs $spine($net)
        via23 $spine($net) $y
        lappend spine_y($net) $y
    }
    set xs [lsort -real $xs]
    set x0 [expr {[lindex $xs 0] - 0.2}]
    set x1 [expr {[lindex $xs end] + 0.2}]
    rect m2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    lappend spans([format %.3f $y]) [list $x0 $x1 $net]
}
foreach y [array names spans] {
    set last {}
    foreach span [lsort -real -index 0 $spans($y)] {
        if {$last ne {} && [lindex $span 0] < [lindex $last 1] + 0.2} {
            error "tracks of [lindex $last 2] and [lindex $span 2] touch at y = $y"
        }
        set last $span
    }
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

# Draw the spines, and check that spines sharing a column do not meet
foreach net [lsort [array names spine_y]] {
    set ys [lsort -real $spine_y($net)]
    set x $spine($net)
    set y0 [expr {[lindex $ys 0] - 0.4}]
    set y1 [expr {[lindex $ys end] + 0.4}]
    rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    set spine_top($net) $y1
    lappend column_spans([format %.3f $x]) [list $y0 $y1 $net]
}
foreach x [array names column_spans] {
    set last {}
    foreach span [lsort -real -index 0 $column_spans($x)] {
        if {$last ne {} && [lindex $span 0] < [lindex $last 1] + 0.3} {
            error "spines of [lindex $last 2] and [lindex $span 2] meet at x = $x"
        }
        set last $span
    }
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
