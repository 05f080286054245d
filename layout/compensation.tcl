# Kilvane loop compensation layout

source [file join [file dirname [info script]] devices.tcl]
source [file join [file dirname [info script]] passives.tcl]
units microns
cellname rename (UNNAMED) compensation
set left 1.5
set switch_right 16

# open a row of equal capacitors above its own tracks
# Each entry is name, top-plate net and bottom-plate net. Rows are 2 um apart so
# that the next row's TopMetal1 taps keep clear of this row's MIM (SG13G2 layout
# rules, section 6.11, MIM.e).
proc capacitor_row {name nets size gap entries} {
    global cursor track_pitch left
    channel $name $cursor $nets
    set half [expr {$size / 2.0 + 0.6}]
    advance [expr {([llength $nets] - 1) * $track_pitch + 1.65 + $half}]
    set x [expr {$left + $half}]
    foreach {cap top_net bottom_net} $entries {
        capacitor $cap $size $size $x $cursor
        plate_tap $cap top [expr {$x + $size / 4.0}] $name $top_net
        plate_tap $cap bottom [expr {$x - $size / 4.0}] $name $bottom_net
        set x [expr {$x + 2 * $half + $gap}]
    }
    advance [expr {$half + 2.0}]
}

# lag and Miller-return NMOS switches
ring_start
set y [row nswitch 4 {GND OUT LAGR MV VOUT VREF MW VIN} {RUN_H MIL_H MILB_H}]
lineup nswitch nmos $y $left 1.5 {
    xlagn 2 0.45 1 {OUT LAGR} RUN_H
    xmiln 4 0.45 1 {MV VOUT} MIL_H
    xrefn 2 0.45 1 {MV VREF} MILB_H
    xsupn 4 0.45 1 {MW VIN} MIL_H
    xrefwn 2 0.45 1 {MW VREF} MILB_H
}
ring_end psub 0 $switch_right nswitch_contacts GND

# PMOS halves of the same switches
ring_start
set y [row pswitch 4 {VIN OUT LAGR MV VOUT VREF MW} {RUNB_H MIL_H MILB_H}]
lineup pswitch pmos $y $left 1.5 {
    xlagp 2 0.4 1 {OUT LAGR} RUNB_H
    xmilp 4 0.4 1 {MV VOUT} MILB_H
    xrefp 2 0.4 1 {MV VREF} MIL_H
    xsupp 4 0.4 1 {MW VIN} MILB_H
    xrefwp 2 0.4 1 {MW VREF} MIL_H
}
ring_end nwell 0 $switch_right pswitch_contacts VIN

# Rp and Rz as straight rhigh segments in series
# Rp is four 48 um segments and Rz two 50.5 um ones. Their bottom heads line up,
# and the joints alternate between the tops and the bottoms.
ring_start
channel resistors $cursor {GND LAGR LAG OUT MZ}
advance [expr {4 * $track_pitch + 0.15 + 0.9}]
set base $cursor
set x 3.5
foreach {name length} {xrp1 48 xrp2 48 xrp3 48 xrp4 48 xrz1 50.5 xrz2 50.5} {
    resistor $name rhigh 1 $length $x [expr {$base + 0.61 + $length / 2.0}]
    set x [expr {$x + ($name eq "xrp4" ? 4.5 : 3.0)}]
}
strap xrp1 bottom resistors LAGR
bar xrp1 xrp2 top
bar xrp2 xrp3 bottom
bar xrp3 xrp4 top
strap xrp4 bottom resistors LAG
strap xrz1 bottom resistors OUT
bar xrz1 xrz2 top
strap xrz2 bottom resistors MZ
advance [expr {0.61 + 50.5 + 0.61 + 1.5}]
ring_end psub 0 [expr {$x + 1.0}] resistors GND

# Cc halves, then the nine Cp units in three rows
capacitor_row miller {MZ MV MW} 16.8 3.0 {xcc_vout MZ MV xcc_vin MZ MW}
set unit 1
foreach row_name {lag_low lag_middle lag_high} {
    set entries {}
    for {set k 0} {$k < 3} {incr k} {
        lappend entries xcp$unit LAG VIN
        incr unit
    }
    capacitor_row $row_name {VIN LAG} 54.25 3.0 $entries
}

# trunks and ports
set ports {VIN GND OUT VOUT LAG VREF RUN_H RUNB_H MIL_H MILB_H}
trunks -1.5 {VIN GND LAG OUT VOUT VREF RUN_H RUNB_H MIL_H MILB_H LAGR MZ MV MW}
finish compensation [lindex $argv end] $ports
quit -noprompt
