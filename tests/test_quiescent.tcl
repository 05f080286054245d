# Quiescent current and waveform primitive tests
source [file join [file dirname [info script]] .. lib quiescent.tcl]

# idle currents: a 1 MHz ripple of 40 uA on 75 uA at VIN, 3 uA at VDDL
proc idle_run {end} {
    set columns [dict create time {} ivin {} ivddl {} ibias {} vout {}]
    for {set index 0} {$index <= int($end / 10e-9)} {incr index} {
        set time [expr {$index * 10e-9}]
        set ripple [expr {40e-6 * sin(2.0 * acos(-1) * 1e6 * $time)}]
        dict lappend columns time $time
        dict lappend columns ivin [expr {($time < 20e-6 ? 5e-3 : 75e-6) + $ripple}]
        dict lappend columns ivddl 3e-6
        dict lappend columns ibias 2e-6
        dict lappend columns vout 2.5
    }
    return $columns
}

harness::check "idle current is the mean over the last 20 us" {
    set result [quiescent::figures [idle_run 80e-6]]
    harness::near [dict get $result iq_ua] 75.0 0.05 "VIN current"
    harness::near [dict get $result ilogic_ua] 3.0 1e-6 "logic current"
    harness::near [dict get $result ibias_ua] 2.0 1e-6 "bias current"
}

harness::check "a run too short to be idle fails" {
    harness::fails {quiescent::figures [idle_run 50e-6]} "*too short*"
}

harness::check "mean, extremes and crossings of a ramp" {
    set times {0 1 2 3 4}
    set values {0 2 4 6 8}
    harness::near [transient::mean $times $values 1 3] 4.0 1e-9 "mean"
    harness::near [transient::extreme $times $values 0 4 max] 8.0 1e-9 "maximum"
    harness::near [transient::extreme $times $values 0 4 min] 0.0 1e-9 "minimum"
    harness::near [transient::cross $times $values 5.0 rise] 2.5 1e-9 "rising crossing"
    harness::fails {transient::cross {0 1 2 3 4} {0 2 4 6 8} 5.0 fall} "*no fall*"
    harness::near [transient::at $times $values 3.25] 6.5 1e-9 "interpolated value"
}
