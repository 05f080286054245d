# Finger merge tests
set root [file normalize [file join [file dirname [info script]] ..]]

namespace eval merge {
    variable script [file join $::root layout merge_fingers.tcl]
    variable case [file join $::root tests cases fingers.spice]
}

# run the merge and return the device lines of its output
proc merge::run {source} {
    variable script
    set target [::harness::table {}]
    exec tclsh $script $source $target
    set handle [open $target]
    set text [read $handle]
    close $handle
    file delete $target
    return $text
}

# read one parameter of a device line
proc merge::parameter {line key} {
    regexp "(?:^| )$key=(\\S+)" $line -> value
    return $value
}

harness::check "three fingers become one device with ng=3 and their width" {
    set text [merge::run $merge::case]
    set line [lsearch -inline -regexp [split $text \n] {^X\S+ VIN GATE VOUT}]
    if {$line eq ""} { error "no merged pass device in:\n$text" }
    if {[merge::parameter $line ng] ne "3"} { error "ng in $line" }
    if {[merge::parameter $line w] ne "30u"} { error "w in $line" }
}

harness::check "a swapped finger adds its drain area to the source's net" {
    set text [merge::run $merge::case]
    set line [lsearch -inline -regexp [split $text \n] {^X\S+ VIN GATE VOUT}]
    # VIN side: 1p + 1p from the two as drawn, 8p from the swapped one's source
    harness::near [expr {[merge::parameter $line ad] / 1e-12}] 10 1e-6 "drain area in um2"
    harness::near [expr {[merge::parameter $line as] / 1e-12}] 8 1e-6 "source area in um2"
}

harness::check "another length stays apart, the dummy goes and the capacitor stays" {
    set text [merge::run $merge::case]
    set devices [lsearch -all -inline -regexp [split $text \n] {^X}]
    if {[llength $devices] != 2} { error "expected 2 devices, got:\n[join $devices \n]" }
    set sense [lsearch -inline -regexp $devices {SENSE}]
    if {[merge::parameter $sense l] ne "0.4u" || [merge::parameter $sense ng] ne "1"} {
        error "sense device is $sense"
    }
    if {![regexp {Cw0 GATE VIN 1e-13} $text]} { error "capacitor lost" }
}

harness::check "a missing netlist fails" {
    harness::fails {merge::run /nonexistent/fingers.spice} "*no such file*"
}

harness::check "a garbled parameter fails" {
    set bad [::harness::table {{.subckt bad A B} {X0 A B A B sg13_hv_pmos w=10u l=zz} {.ends}}]
    harness::fails {merge::run $bad} "*unreadable*"
    file delete $bad
}
