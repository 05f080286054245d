# Kilvane trim DAC layout

source [file join [file dirname [info script]] devices.tcl]
units microns
cellname rename (UNNAMED) trim_dac
set left 1.5

# reference stack
# The four series devices are the four fingers of one device, so the inner
# diffusions are the stack's nodes and need no wires.
ring_start
set y [row reference 2 {GND UNIT} {VBN}]
lineup reference nmos $y $left 1.5 {
    xref 2 2 4 {UNIT - - - GND} VBN
}
ring_end psub 0 13 reference_contacts GND

# unit diode, two rows of nine fingers
ring_start
foreach name {xdiode_low xdiode_high} {
    set y [row $name 1 {VIN UNIT} {UNIT}]
    lineup $name pmos $y $left 1.5 [list \
        $name 1 8 9 {UNIT VIN UNIT VIN UNIT VIN UNIT VIN UNIT VIN} UNIT]
}
rung

# unit array
# Every bit and the half unit's pair are point-symmetric about the array's
# centre. Bit 0 sits beside the centre, opposite a dummy.
set pattern {
    {4 3 4 2 4 1 4 3 4}
    {3 4 h1 4 0 4 2 d 3}
    {3 d 2 4 d 4 h2 4 3}
    {4 3 4 1 4 2 4 3 4}
}
set count {}
set row_index 0
foreach slots $pattern {
    # name each slot's device, with a dummy at both ends of the row
    set devices {}
    foreach slot [list d {*}$slots d] {
        dict incr count $slot
        switch $slot {
            d {lappend devices xdummy_[dict get $count d] 1 8 1 {VIN VIN} VIN}
            h1 {lappend devices xhalf1 1 8 1 {HALFM VIN} UNIT}
            h2 {lappend devices xhalf2 1 8 1 {HALF HALFM} UNIT}
            default {lappend devices xunit${slot}_[dict get $count $slot] 1 8 1 [list BIT$slot VIN] UNIT}
        }
    }

    # give the row one track for each net of its units
    set nets {}
    foreach {unit w l nf contact_nets gate_nets} $devices {
        lappend nets {*}$contact_nets
    }

    # draw the row, with a well tie after every second row
    set name array_$row_index
    set y [row $name 1 [lsort -unique $nets] {UNIT VIN}]
    lineup $name pmos $y $left 0.6 $devices
    if {$row_index % 2 == 1} rung
    incr row_index
}

# steering switches, one two-finger pair a bit
set y [row steering 1 {FOLD_A BIT4 BIT3 BIT2 BIT1 BIT0 HALF FOLD_B} \
    {TB4 T4 TB3 T3 TB2 T2 TB1 T1 TB0 T0 RUNB RUN}]
lineup steering pmos $y $left 1.5 {
    xsteer4 1 0.5 2 {FOLD_A BIT4 FOLD_B} {TB4 T4}
    xsteer3 1 0.5 2 {FOLD_A BIT3 FOLD_B} {TB3 T3}
    xsteer2 1 0.5 2 {FOLD_A BIT2 FOLD_B} {TB2 T2}
    xsteer1 1 0.5 2 {FOLD_A BIT1 FOLD_B} {TB1 T1}
    xsteer0 1 0.5 2 {FOLD_A BIT0 FOLD_B} {TB0 T0}
    xsteerh 1 0.5 2 {FOLD_A HALF FOLD_B} {RUNB RUN}
}
ring_end nwell 0 104.5 xdiode_low_contacts VIN

# trunks and ports
# GND lies between the folding nodes' trunks to keep their coupling small.
set ports {VIN GND FOLD_A FOLD_B T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 RUN RUNB VBN VBP}
set order {VIN FOLD_A GND FOLD_B VBN T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 RUN RUNB
    UNIT BIT4 BIT3 BIT2 BIT1 BIT0 HALF HALFM}
trunks -1.5 $order

# No device here uses VBP, so its pin joins nothing.
lone_pin VBP [expr {-1.5 - 0.8 * [llength $order]}] [expr {$cursor - 4.0}]
finish trim_dac [lindex $argv end] $ports
quit -noprompt
