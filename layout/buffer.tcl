# Kilvane buffer layout

source [file join [file dirname [info script]] devices.tcl]
units microns
cellname rename (UNNAMED) buffer
set left 1.5

# place the follower in its own well on GATE
# Its body is on GATE, so this well is kept apart from the VIN well, with the
# substrate ring between them.
ring_start
set y [row follower 5 {DRAIN GATE} {OUT}]
set right [lineup follower pmos $y $left 1.5 {
    xfollow 5 0.4 4 {DRAIN GATE DRAIN GATE DRAIN} OUT
}]
ring_end nwell 0 $right follower_contacts GATE

# place the NMOS sense pair
# The pair is one six-finger device, diode and mirror fingers as A B B A between two
# dummy fingers. The dummies are wholly on SENSE, so LVS drops them and the schematic
# needs no copies.
ring_start
set y [row sense 5 {SENSE GND SMIR} {SENSE}]
set sense_right [lineup sense nmos $y $left 1.5 {
    xsense_nmos 5 1 6 {SENSE SENSE GND SMIR GND SENSE SENSE} SENSE
}]

# place the drain switch, return diode, detector and clamp
set y [row switch 5 {GND RETURN DRAIN WINDUP OUT CLAMP} {RUN_H RETURN WINDUP}]
set switch_right [lineup switch nmos $y $left 1.5 {
    xdrain 5 0.45 2 {RETURN DRAIN RETURN} RUN_H
    xreturn 5 1 4 {GND RETURN GND RETURN GND} RETURN
    xdetect 1 1 1 {WINDUP GND} RETURN
    xclamp 1 2 1 {OUT CLAMP} WINDUP
    xclamp_run 1 0.45 1 {CLAMP GND} RUN_H
}]
set right [expr {max($sense_right, $switch_right)}]
ring_end psub 0 $right sense_contacts GND

# place the PMOS sense pair
# The pair follows the NMOS pattern, with its dummies on SMIR. Each dummy adds about
# 19 fF to SMIR at tt, against 120 fF from the pair itself.
ring_start
set y [row mirror 10 {SMIR VIN GATE} {SMIR}]
set mirror_right [lineup mirror pmos $y $left 1.5 {
    xsense_pmos 10 1 6 {SMIR SMIR VIN GATE VIN SMIR SMIR} SMIR
}]

# place the fixed load and the threshold
set y [row load 10 {VIN GATE THRESHOLD WINDUP} {VBP VBN}]
set load_right [lineup load pmos $y $left 1.5 {
    xfixed 10 2 4 {GATE VIN GATE VIN GATE} VBP
    xthreshold 1 2 1 {THRESHOLD VIN} VBP
    xthreshold_cascode 1 1 1 {WINDUP THRESHOLD} VBN
}]
set right [expr {max($mirror_right, $load_right)}]
ring_end nwell 0 $right mirror_contacts VIN

# run the trunks and label the ports
set ports {VIN GND OUT GATE SENSE RUN_H VBN VBP}
trunks -1.5 {VIN GATE GND OUT VBN VBP RUN_H SENSE SMIR DRAIN RETURN WINDUP}
finish buffer [lindex $argv end] $ports
quit -noprompt
