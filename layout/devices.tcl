# Kilvane layout helpers

set track_width 0.3
set track_pitch 0.7
set cursor 0
set device_cell {}
set channel_base {}
set channel_nets {}
set track_span {}
set trunk_x {}
set trunk_span {}
set rungs {}

# round to the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# paint one rectangle, in um
proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# move the cursor up
proc advance {step} {
    global cursor
    set cursor [expr {$cursor + $step}]
}

# paint a via1 or via2 array over a box
# The kit's via procedures read the box in internal units, so switch units around them.
proc via_array {level x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    units internal
    if {$level == 1} {
        sg13g2::via1_draw vert
    } else {
        sg13g2::via2_draw
    }
    units microns
}

# draw a via1 or via2 centred on x, y
proc via {level x y} {
    via_array $level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# measure a device's diffusion width
proc device_width {l nf} {
    return [expr {$nf * ($l + 0.38) + 0.3}]
}

# place a generated device centred on x, y
proc device {name type w l nf x y conn_gates} {
    global device_cell
    set cell [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf $nf \
        guard 0 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 conn_gates $conn_gates]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name

    # With only the top gate contact drawn, the generator centres the
    # diffusion 0.095 um below the cell origin.
    set bottom [expr {$y - 0.095 - $w / 2.0}]
    set top [expr {$y - 0.095 + $w / 2.0}]
    set pitch [expr {$l + 0.38}]
    set contacts {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend contacts [expr {$x + ($j - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    dict set device_cell $name [dict create bottom $bottom top $top \
        contacts $contacts gates $gates gate_y [expr {$top + 0.22}]]
}

# name a channel's tracks, listed from the bottom
proc channel {name y nets} {
    global channel_base channel_nets
    dict set channel_base $name $y
    dict set channel_nets $name $nets
}

# find a net's track in a channel
proc track_y {channel net} {
    global channel_base channel_nets track_pitch
    set index [lsearch -exact [dict get $channel_nets $channel] $net]
    if {$index < 0} {
        error "net $net has no track in channel $channel"
    }
    return [expr {[dict get $channel_base $channel] + $index * $track_pitch}]
}

# stretch a track to reach x
proc extend_track {channel net x} {
    global track_span
    set key [list $channel $net]
    if {[dict exists $track_span $key]} {
        lassign [dict get $track_span $key] low high
        dict set track_span $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set track_span $key [list $x $x]
    }
}

# strap a device's diffusion contacts down and its gates up to their tracks
proc connect {name channel_below contact_nets channel_above gate_nets} {
    global device_cell
    set cell [dict get $device_cell $name]
    foreach x [dict get $cell contacts] net $contact_nets {
        if {$net eq "-"} continue
        set y [track_y $channel_below $net]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] \
            [expr {$x + 0.13}] [expr {[dict get $cell bottom] + 0.2}]
        via 1 $x $y
        extend_track $channel_below $net $x
    }
    foreach x [dict get $cell gates] net $gate_nets {
        if {$net eq "-"} continue
        set y [track_y $channel_above $net]
        rect metal1 [expr {$x - 0.13}] [expr {[dict get $cell gate_y] - 0.08}] \
            [expr {$x + 0.13}] [expr {$y + 0.15}]
        via 1 $x $y
        extend_track $channel_above $net $x
    }
}

# open a row: its diffusion tracks below, its devices, its gate tracks above
proc row {name height contact_nets gate_nets} {
    global cursor track_pitch
    channel ${name}_contacts $cursor $contact_nets
    advance [expr {([llength $contact_nets] - 1) * $track_pitch + 0.6 + $height / 2.0}]
    set y [expr {$cursor + 0.095}]
    advance [expr {$height / 2.0 + 0.8}]
    channel ${name}_gates $cursor $gate_nets
    advance [expr {([llength $gate_nets] - 1) * $track_pitch + 0.7}]
    return $y
}

# place devices left to right in a row and strap them
# Each entry is name, w, l, nf, contact nets and gate nets. A single gate net
# serves every finger. Where all fingers share a net, the generator joins their
# gates on metal1 and only the first finger is strapped to the track.
proc lineup {row type y x gap devices} {
    foreach {name w l nf contact_nets gate_nets} $devices {
        if {[llength $gate_nets] == 1} {
            set gate_nets [lrepeat $nf $gate_nets]
        }
        set conn_gates [expr {[llength [lsort -unique $gate_nets]] == 1}]
        set width [device_width $l $nf]
        device $name $type $w $l $nf [expr {$x + $width / 2.0}] $y $conn_gates
        if {$conn_gates} {
            set gate_nets [list [lindex $gate_nets 0] {*}[lrepeat [expr {$nf - 1}] -]]
        }
        connect $name ${row}_contacts $contact_nets ${row}_gates $gate_nets
        set x [expr {$x + $width + $gap}]
    }
    return $x
}

# start a guard ring at the cursor
proc ring_start {} {
    global cursor ring_bottom rungs
    set ring_bottom $cursor
    set rungs {}
    advance 1.0
}

# add a tie across the ring between two rows
proc rung {} {
    global cursor rungs
    lappend rungs [expr {$cursor + 0.3}]
    advance 1.3
}

# close the ring and tie it to a track crossing its left side
# Widen the ring's diffusion from the kit's 0.3 um to 0.4 um before the kit
# draws it, because the thick oxide grown over a 0.3 um side fails TGO.f.
# The well then needs 0.85 um beyond the centre line for NW.e1.
proc ring_end {kind x1 x2 channel net} {
    global cursor ring_bottom rungs
    set bottom $ring_bottom
    set top [expr {$cursor + 0.3}]
    set diffusion [expr {$kind eq "nwell" ? "hvnsd" : "hvpsd"}]
    if {$kind eq "nwell"} {
        rect nwell [expr {$x1 - 0.85}] [expr {$bottom - 0.85}] [expr {$x2 + 0.85}] [expr {$top + 0.85}]
    }
    foreach y [list $bottom {*}$rungs $top] {
        rect $diffusion [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
    }
    rect $diffusion [expr {$x1 - 0.2}] [expr {$bottom - 0.2}] [expr {$x1 + 0.2}] [expr {$top + 0.2}]
    rect $diffusion [expr {$x2 - 0.2}] [expr {$bottom - 0.2}] [expr {$x2 + 0.2}] [expr {$top + 0.2}]
    foreach y1 [list $bottom {*}$rungs] y2 [list {*}$rungs $top] {
        box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
        if {$kind eq "nwell"} {
            sg13g2::hvnwell_draw
        } else {
            sg13g2::hvsubconn_guard_draw
        }
    }
    set y [track_y $channel $net]
    via 1 $x1 $y
    extend_track $channel $net $x1
    set cursor $top
    advance 4.0
}

# give each listed net a vertical metal3 trunk, spaced leftwards from x
proc trunks {x nets} {
    global trunk_x
    foreach net $nets {
        dict set trunk_x $net $x
        set x [expr {$x - 0.8}]
    }
}

# draw every track, its via to the trunk, and the trunks
proc draw_wires {} {
    global track_span trunk_x trunk_span track_width
    set half [expr {$track_width / 2.0}]
    dict for {key span} $track_span {
        lassign $key channel net
        lassign $span low high
        set y [track_y $channel $net]
        if {[dict exists $trunk_x $net]} {
            set x [dict get $trunk_x $net]
            set low [expr {min($low, $x)}]
            via 2 $x $y
            if {[dict exists $trunk_span $net]} {
                lassign [dict get $trunk_span $net] bottom top
                dict set trunk_span $net [list [expr {min($bottom, $y)}] [expr {max($top, $y)}]]
            } else {
                dict set trunk_span $net [list $y $y]
            }
        }
        rect metal2 [expr {$low - $half}] [expr {$y - $half}] \
            [expr {$high + $half}] [expr {$y + $half}]
    }
    dict for {net span} $trunk_span {
        lassign $span bottom top
        set x [dict get $trunk_x $net]
        rect metal3 [expr {$x - $half}] [expr {$bottom - $half}] \
            [expr {$x + $half}] [expr {$top + 0.6}]
    }
}

# give a port that no device uses a short trunk of its own
proc lone_pin {net x y} {
    global trunk_x trunk_span
    dict set trunk_x $net $x
    dict set trunk_span $net [list $y $y]
}

# draw the wires, label the ports at the trunks' tops and write the GDS
proc finish {cell gds ports} {
    global trunk_x trunk_span
    draw_wires
    foreach net $ports {
        set x [dict get $trunk_x $net]
        set y [expr {[lindex [dict get $trunk_span $net] 1] + 0.35}]
        box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
            [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
        label $net c metal3
        port make
    }
    select top cell
    puts "$cell: [box width] x [box height] um"
    gds write $gds
}
