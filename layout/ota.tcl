# Kilvane error amplifier layout

source [file join [file dirname [info script]] devices.tcl]
units microns
cellname rename (UNNAMED) ota
set left 1.5
set ring_right 70.4

# folding sinks and NMOS bias
ring_start
set y [row sinks 4 {FOLD_A GND FOLD_B} {SINK}]

# Drains alternate A B B A A B B A over the eight fingers, so both sinks share one centroid.
lineup sinks nmos $y $left 1.5 {
    xsink 4 8 8 {FOLD_A GND FOLD_B GND FOLD_A GND FOLD_B GND FOLD_A} SINK
}

set y [row nbias 4 {FOLD_A GND FOLD_B SINK CASN CASNLOW MIRROR CASP OUT} {CASN SINK VBN}]
lineup nbias nmos $y $left 1.5 {
    xcasna 4 2 2 {MIRROR FOLD_A MIRROR} CASN
    xcasnb 4 2 2 {OUT FOLD_B OUT} CASN
    xsinkdiode 4 8 1 {SINK GND} SINK
    xcasnreplica 4 2 1 {CASN CASNLOW} CASN
    xcasnlow 1.25 8 2 {CASNLOW - GND} CASN
    xcaspfeed 1 2 1 {CASP GND} VBN
}
ring_end psub 0 $ring_right sinks_contacts GND

# PMOS loads, tail and PMOS bias
ring_start
set y [row loads 4 {VIN LOADA LOADB} {MIRROR}]
lineup loads pmos $y $left 1.5 {
    xload 4 8 8 {LOADA VIN LOADB VIN LOADA VIN LOADB VIN LOADA} MIRROR
}

set y [row pbias 4 {VIN LOADA MIRROR SINK TAIL CASN CASP CASPHIGH LOADB OUT} {CASP VBP}]
lineup pbias pmos $y $left 1.5 {
    xcaspa 4 2 2 {MIRROR LOADA MIRROR} CASP
    xcaspb 4 2 2 {OUT LOADB OUT} CASP
    xtail 4 2 3 {TAIL VIN TAIL VIN} VBP
    xsinkfeed 2.5 2 1 {SINK VIN} VBP
    xcasnfeed 2 2 1 {CASN VIN} VBP
    xcaspreplica 4 2 1 {CASP CASPHIGH} CASP
    xcasphigh 2 8 1 {CASPHIGH VIN} CASP
}
ring_end nwell 0 $ring_right loads_contacts VIN

# input pair in its own well
# Each row is one ten-finger device, with a dummy finger at each end and four
# two-finger units between them (A B B A below, B A A B above). The dummies'
# gates, drains and sources are all on TAIL.
ring_start
set y [row pair_low 5 {FOLD_A TAIL FOLD_B} {INP TAIL INN}]
lineup pair_low pmos $y $left 1.5 {
    xpair_low 5 2 10 {TAIL TAIL FOLD_A TAIL FOLD_B TAIL FOLD_B TAIL FOLD_A TAIL TAIL}
        {TAIL INP INP INN INN INN INN INP INP TAIL}
}
set y [row pair_high 5 {FOLD_A TAIL FOLD_B} {INP TAIL INN}]
lineup pair_high pmos $y $left 1.5 {
    xpair_high 5 2 10 {TAIL TAIL FOLD_B TAIL FOLD_A TAIL FOLD_A TAIL FOLD_B TAIL TAIL}
        {TAIL INN INN INP INP INP INP INN INN TAIL}
}
ring_end nwell 0 27.1 pair_low_contacts TAIL

# trunks and ports
# Quiet nets separate the folding nodes' tracks and trunks, and OUT's from MIRROR's,
# to keep the coupling between them small.
set ports {VIN GND INP INN OUT FOLD_A FOLD_B VBN VBP}
trunks -1.5 {VIN FOLD_A GND FOLD_B VBN OUT VBP INP TAIL INN SINK MIRROR CASN CASP LOADA LOADB}
finish ota [lindex $argv end] $ports
quit -noprompt
