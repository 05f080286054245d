# Load-step figure tests
source [file join [file dirname [info script]] .. lib loadstep.tcl]

# a dip of depth below 2.5 V at the step, recovering as x exp(1 - x)
proc dip {depth} {
    set columns [dict create time {} vout {} load {}]
    for {set index 0} {$index <= 6000} {incr index} {
        set time [expr {$index * 10e-9}]
        set load [expr {$time < 20e-6 ? 0.1 : ($time < 21e-6 ? 0.1 + 4.9 * ($time - 20e-6) / 1e-6 : 5.0)}]
        set vout 2.5
        if {$time > 20e-6} {
            set x [expr {($time - 20e-6) / 1e-6}]
            set vout [expr {2.5 - $depth * $x * exp(1.0 - $x)}]
        }
        dict lappend columns time $time
        dict lappend columns vout $vout
        dict lappend columns load $load
    }
    return $columns
}

harness::check "undershoot is the depth of the dip" {
    harness::near [dict get [loadstep::figures [dip 0.040]] undershoot_mv] 40.0 0.5 "undershoot"
    harness::near [dict get [loadstep::figures [dip 0.080]] undershoot_mv] 80.0 0.5 "twice the undershoot"
}

harness::check "a step that never comes fails" {
    set columns [dip 0.04]
    dict set columns load [lrepeat [llength [dict get $columns time]] 0.1]
    harness::fails [list loadstep::figures $columns] "*no rise*"
}
