# Kilvane pass device layout

source [file join [file dirname [info script]] devices.tcl]
units microns
cellname rename (UNNAMED) pass_device

set gap 0.6
set left 0.0
set hold_x 2.23
set array_left 4.36
set bar_height 24.0
set stripe_count 11
set stripe_gap 1.0

# map the array, one row a line from the bottom
# Each row holds four pass segments and three one-finger slots between them. The sense
# slots sit at the centre and at the corners of a rectangle about it, so the five sense
# fingers share the array's centroid with the pass fingers around them.
set slot_map {
    {sense pass sense}
    {pass pass pass}
    {pass sense pass}
    {pass pass pass}
    {sense pass sense}
}

# list a segment's contact nets, alternating from the first
proc alternate {first second fingers} {
    set nets {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend nets [expr {$j % 2 ? $second : $first}]
    }
    return $nets
}

# strap a gate contact bar to a metal2 track
proc gate_strap {x bar_y track_y} {
    if {$track_y > $bar_y} {
        rect metal1 [expr {$x - 0.13}] [expr {$bar_y - 0.08}] [expr {$x + 0.13}] [expr {$track_y + 0.15}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$track_y - 0.15}] [expr {$x + 0.13}] [expr {$bar_y + 0.08}]
    }
    via 1 $x $track_y
}

# draw one row of the array and return its right edge
# Columns on VOUT drop into the lower band, columns on VIN into the upper band and
# sense columns onto the sense track between them.
proc array_row {index base slots} {
    global gap array_left device_cell sense_count
    set y [expr {$base + 5.095}]
    set track [expr {$base + 10.8}]
    channel gate_$index $track {GATE}
    channel sense_$index [expr {$base + 4.9}] {SENSE}

    # build the row left to right
    set devices [list xdummy_${index}_1 1 {VIN VIN} dummy]
    lappend devices xpass_${index}_1 24 [alternate VIN VOUT 24] GATE
    foreach slot $slots side {left centre right} segment {2 3 4} {
        if {$slot eq "sense"} {
            incr sense_count
            set nets [expr {$side eq "left" ? {SENSE VIN} : {VIN SENSE}}]
            lappend devices xsense_$sense_count 1 $nets GATE
        } else {
            set nets [expr {$side eq "left" ? {VOUT VIN} : {VIN VOUT}}]
            lappend devices xpass_${index}_slot_$side 1 $nets GATE
        }
        switch $segment {
            2 {lappend devices xpass_${index}_2 25 [alternate VIN VOUT 25] GATE}
            3 {lappend devices xpass_${index}_3 25 [alternate VOUT VIN 25] GATE}
            4 {lappend devices xpass_${index}_4 24 [alternate VIN VOUT 24] GATE}
        }
    }
    lappend devices xdummy_${index}_2 1 {VIN VIN} dummy

    # place each device and drop its columns
    set x $array_left
    foreach {name fingers nets gate} $devices {
        set width [device_width 0.5 $fingers]
        device $name pmos 10 0.5 $fingers [expr {$x + $width / 2.0}] $y 1
        set cell [dict get $device_cell $name]
        foreach column [dict get $cell contacts] net $nets {
            switch $net {
                VOUT {via_array 1 [expr {$column - 0.1}] [expr {$base + 0.5}] \
                    [expr {$column + 0.1}] [expr {$base + 4.1}]}
                VIN {via_array 1 [expr {$column - 0.1}] [expr {$base + 5.7}] \
                    [expr {$column + 0.1}] [expr {$base + 9.3}]}
                SENSE {
                    via 1 $column [expr {$base + 4.9}]
                    extend_track sense_$index SENSE $column
                }
            }
        }

        # tie a dummy's gate to its own columns, or strap every fourth gate to GATE
        set bar_y [dict get $cell gate_y]
        set gates [dict get $cell gates]
        if {$gate eq "dummy"} {
            set centre [lindex $gates 0]
            rect metal1 [expr {$centre - 0.57}] [expr {$base + 9.6}] \
                [expr {$centre + 0.57}] [expr {$bar_y + 0.08}]
        } else {
            for {set k 0} {$k < $fingers} {incr k 4} {
                gate_strap [lindex $gates $k] $bar_y $track
                extend_track gate_$index GATE [lindex $gates $k]
            }
        }
        set x [expr {$x + $width + $gap}]
    }
    return [expr {$x - $gap}]
}

# draw the pass array and its sense copy in one well
set sense_count 0
set row_base {}
ring_start
set index 0
foreach slots $slot_map {
    incr index
    set base [expr {$cursor + 0.3}]
    lappend row_base $base
    set array_right [array_row $index $base $slots]
    set cursor [expr {$base + 11.5}]
    if {$index < [llength $slot_map]} rung
}
set ring_right [expr {$array_right + 1.3}]
set top_base [lindex $row_base end]

# place the hold switch at the top row's left end, beside the gate trunk
# Its gate contact is drawn below the diffusion because the top row's GATE track
# runs above it.
set cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w 10 l 0.4 nf 2 \
    guard 0 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 conn_gates 1]
box values 0 0 0 0
getcell $cell child 0 0 parent [snap $hold_x]um [snap [expr {$top_base + 4.905}]]um
identify xhold
channel hold_drain [expr {$top_base + 2.3}] {GATE}
channel hold_gate [expr {$top_base - 0.75}] {HOLD_L}
foreach column [list [expr {$hold_x - 0.78}] [expr {$hold_x + 0.78}]] {
    via_array 1 [expr {$column - 0.1}] [expr {$top_base + 5.7}] \
        [expr {$column + 0.1}] [expr {$top_base + 9.3}]
}
via_array 1 [expr {$hold_x - 0.1}] [expr {$top_base + 1.9}] \
    [expr {$hold_x + 0.1}] [expr {$top_base + 2.7}]
extend_track hold_drain GATE $hold_x
rect metal2 $left [expr {$top_base + 1.8}] [expr {$hold_x + 0.2}] [expr {$top_base + 2.8}]
gate_strap [expr {$hold_x - 0.39}] [expr {$top_base - 0.22}] [expr {$top_base - 0.75}]
extend_track hold_gate HOLD_L [expr {$hold_x - 0.39}]

# close the well ring, tied to VIN in the bottom row's upper band
channel ring_tie [expr {[lindex $row_base 0] + 7.5}] {VIN}
ring_end nwell $left $ring_right ring_tie VIN
set ring_top [expr {$cursor - 4.0}]

# draw every row's VIN and VOUT bands and tie VIN to both sides of the ring
set row_index 0
foreach base $row_base {
    incr row_index
    rect metal2 [expr {$left - 0.3}] [expr {$base + 5.5}] [expr {$ring_right + 0.3}] [expr {$base + 9.5}]
    rect metal2 [expr {$array_left - 0.3}] [expr {$base + 0.3}] [expr {$array_right + 0.3}] [expr {$base + 4.3}]
    foreach side [list $left $ring_right] {
        via_array 1 [expr {$side - 0.1}] [expr {$base + 5.7}] [expr {$side + 0.1}] [expr {$base + 9.3}]
    }
}

# draw the VIN and VOUT bars
# Each bar is 24 um of Metal3 so that the whole 40 mA current limit can leave it at
# either end. At 105 C the SG13G2 Process Specification (section 2.15, Maximum Current
# Densities) allows 2 mA/um on Metal2 to Metal5, which gives 48 mA here.
set vin_bar_bottom [expr {$ring_top + 1.2}]
set vin_bar_top [expr {$vin_bar_bottom + $bar_height}]
set vout_bar_top [expr {$ring_bottom - 1.2}]
set vout_bar_bottom [expr {$vout_bar_top - $bar_height}]
rect metal3 [expr {$left - 0.6}] $vin_bar_bottom [expr {$ring_right + 0.6}] $vin_bar_top
rect metal3 [expr {$left - 0.6}] $vout_bar_bottom [expr {$ring_right + 0.6}] $vout_bar_top

# run Metal3 stripes, VIN up to its bar and VOUT down to its bar
set stripe_width [expr {($array_right - $array_left - ($stripe_count - 1) * $stripe_gap) / $stripe_count}]
for {set k 0} {$k < $stripe_count} {incr k} {
    set x1 [expr {$array_left + $k * ($stripe_width + $stripe_gap)}]
    set x2 [expr {$x1 + $stripe_width}]
    if {$k % 2 == 0} {
        rect metal3 $x1 [expr {[lindex $row_base 0] + 5.5}] $x2 $vin_bar_bottom
        foreach base $row_base {
            via_array 2 [expr {$x1 + 0.3}] [expr {$base + 5.8}] [expr {$x2 - 0.3}] [expr {$base + 9.2}]
        }
    } else {
        rect metal3 $x1 $vout_bar_top $x2 [expr {$top_base + 4.3}]
        foreach base $row_base {
            via_array 2 [expr {$x1 + 0.3}] [expr {$base + 0.6}] [expr {$x2 - 0.3}] [expr {$base + 4.0}]
        }
    }
}

# feed GATE from trunks at both ends of the array, joined above the VIN bar
# Every row's GATE track is widened to 0.6 um and fed from both trunks to keep the
# resistance to the middle of the row low.
trunks [expr {$left - 1.5}] {GATE SENSE HOLD_L}
set right_trunk [expr {$ring_right + 1.5}]
set feed_y [expr {$vin_bar_top + 1.2}]
channel gate_feed $feed_y {GATE}
set gate_tracks [list $feed_y]
foreach base $row_base {
    lappend gate_tracks [expr {$base + 10.8}]
}
foreach track $gate_tracks {
    rect metal2 [expr {$left - 1.65}] [expr {$track - 0.3}] [expr {$right_trunk + 0.15}] [expr {$track + 0.3}]
    via 2 $right_trunk $track
}
extend_track gate_feed GATE $right_trunk
rect metal3 [expr {$right_trunk - 0.15}] [expr {[lindex $row_base 0] + 10.5}] \
    [expr {$right_trunk + 0.15}] [expr {$feed_y + 0.3}]
for {set index 1} {$index <= [llength $slot_map]} {incr index} {
    extend_track gate_$index GATE $right_trunk
}

# label VIN and VOUT on their bars
foreach {net y} [list VIN [expr {($vin_bar_bottom + $vin_bar_top) / 2.0}] \
    VOUT [expr {($vout_bar_bottom + $vout_bar_top) / 2.0}]] {
    set x [expr {$ring_right / 2.0}]
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
        [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $net c metal3
    port make
}

# draw the trunks and label the other ports
finish pass_device [lindex $argv end] {GATE SENSE HOLD_L}
quit -noprompt
