# Kilvane feedback divider layout

source [file join [file dirname [info script]] devices.tcl]
source [file join [file dirname [info script]] passives.tcl]
units microns
cellname rename (UNNAMED) divider
set unit_w 4
set unit_l 24.4
set pitch 5.0
set first_x 4.0
set ring_right [expr {$first_x + 64 * $pitch + 4.0}]

# lower tracks, string row and upper tracks
ring_start
channel low $cursor {GND VOUT FB lower_link upper_link}
advance [expr {4 * $track_pitch + 0.15 + 0.9 + $unit_l / 2.0 + 0.61}]
set row_y $cursor
advance [expr {$unit_l / 2.0 + 0.61 + 0.9 + 0.15}]
channel high $cursor {upper_link lower_link VOUT GND}
advance [expr {3 * $track_pitch + 0.7}]

# place the 63 units and a dummy at each end
# Lower units take the odd slots and upper units the even ones, so the row is
# L U L ... U L and both strings share its centre. The upper string runs from
# VOUT at the right to FB at the left, which keeps both FB ends together.
for {set slot 0} {$slot <= 64} {incr slot} {
    set x [expr {$first_x + $slot * $pitch}]
    if {$slot == 0 || $slot == 64} {
        set name xdummy[expr {$slot == 0 ? 1 : 2}]
    } elseif {$slot % 2 == 1} {
        set name [format xl%02d [expr {($slot + 1) / 2}]]
    } else {
        set name [format xu%02d [expr {(64 - $slot) / 2}]]
    }
    resistor $name rppd $unit_w $unit_l $x $row_y
}

# tie the dummies' both ends to GND
foreach name {xdummy1 xdummy2} {
    strap $name bottom low GND
    strap $name top high GND
}

# link a string's units in order, alternating between the top and bottom heads
# The first link joins the heads on the side named by first_side, on that side's track.
proc chain {prefix count first_side track} {
    for {set k 1} {$k < $count} {incr k} {
        set this [format $prefix%02d $k]
        set next [format $prefix%02d [expr {$k + 1}]]
        set side [expr {($k % 2 == 1) == ($first_side eq "top") ? "top" : "bottom"}]
        set channel [expr {$side eq "top" ? "high" : "low"}]
        link $this $side $next $side [track_y $channel $track]
    }
}

# chain the lower string from FB to GND
# Odd units run upwards and even units downwards, so node k sits at the top
# when k is odd.
strap xl01 bottom low FB
strap xl32 bottom low GND
chain xl 32 top lower_link

# chain the upper string from VOUT to FB
strap xu01 top high VOUT
strap xu31 bottom low FB
chain xu 31 bottom upper_link

ring_end psub 0 $ring_right low GND

# trunks, then the feed-forward capacitor left of them
set ports {VOUT FB GND}
trunks -1.5 {FB VOUT GND}
set cap_w 36.4
set cap_x [expr {-1.5 - 0.8 * 3 - 3.0 - $cap_w / 2.0 - 0.6}]
set cap_y [expr {[track_y low upper_link] + 1.5 + $cap_w / 2.0 + 0.6}]
capacitor xff $cap_w $cap_w $cap_x $cap_y
plate_tap xff top [expr {$cap_x + 10}] low VOUT
plate_tap xff bottom [expr {$cap_x - 10}] low FB

finish divider [lindex $argv end] $ports
quit -noprompt
