# Load-release figure tests
source [file join [file dirname [info script]] .. lib release.tcl]

# synthetic release at 20 us: a jump of height, then a dip of depth that decays with tau
# The sink's current ramps from 0 to 20 mA over 100 ns from sink_start, so it reaches
# 10 mA 50 ns later.
proc release_wave {height depth tau {edge 1e-6} {sink_start 20.31e-6}} {
    set columns [dict create]
    foreach name [concat time $release::names] { dict set columns $name {} }
    for {set index 0} {$index <= 12000} {incr index} {
        set time [expr {$index * 10e-9}]
        set load [expr {10.0 - (10.0 - 0.01) * min(1.0, max(0.0, ($time - 20e-6) / $edge))}]
        set vout 2.5
        if {$time > 20e-6} {
            set since [expr {$time - 20e-6}]
            # rise to the peak in 1 us, fall back and dip, then recover
            if {$since < 1e-6} {
                set vout [expr {2.5 + $height * $since / 1e-6}]
            } elseif {$since < 11e-6} {
                set vout [expr {2.5 + $height - ($height + $depth) * ($since - 1e-6) / 10e-6}]
            } else {
                set vout [expr {2.5 - $depth * exp(-($since - 11e-6) / $tau)}]
            }
        }
        dict lappend columns time $time
        dict lappend columns vout $vout
        dict lappend columns load $load
        dict lappend columns out [expr {$vout - 0.5}]
        dict lappend columns lag [expr {$vout - 0.6}]
        dict lappend columns gate 3.0
        dict lappend columns sink [expr {20e-3 * min(1.0, max(0.0, ($time - $sink_start) / 100e-9))}]
    }
    return $columns
}

harness::check "peak, dip and time to 1% of a known release" {
    set result [release::figures [release_wave 0.1 0.05 5e-6] 2.53]
    harness::near [dict get $result vout_peak_v] 2.6 1e-4 "peak"
    harness::near [dict get $result vout_dip_v] 2.45 1e-4 "dip"
    # 1% of 2.5 V is 25 mV: the dip of 50 mV halves after tau ln 2
    set expected [expr {11.0 + 5.0 * log(2.0) - 0.01}]
    harness::near [dict get $result t_settle_us] $expected 0.05 "time to 1%"
    harness::near [dict get $result vout_final_v] 2.5 1e-6 "final output"
}

harness::check "twice the recovery time constant doubles its part of the settling" {
    set result [release::figures [release_wave 0.1 0.05 10e-6] 2.53]
    harness::near [dict get $result t_settle_us] [expr {11.0 + 10.0 * log(2.0) - 0.01}] 0.05 "time to 1%"
}

harness::check "a release that stays inside the band settles at once" {
    set result [release::figures [release_wave 0.01 0.01 5e-6 1e-6 20.005e-6] 2.505]
    harness::near [dict get $result t_settle_us] 0.0 0.011 "time to 1%"
}

harness::check "the release is found on a 100 ns edge too" {
    set result [release::figures [release_wave 0.1 0.05 5e-6 100e-9] 2.53]
    harness::near [dict get $result vout_peak_v] 2.6 1e-4 "peak"
}

harness::check "a rising load is not a release" {
    set columns [release_wave 0.1 0.05 5e-6]
    dict set columns load [lreverse [dict get $columns load]]
    harness::fails [list release::figures $columns 2.53] "*does not fall*"
}

harness::check "a missing release table fails" {
    harness::fails {transient::read_table /nonexistent/release.txt $release::names} "*missing*"
}

harness::check "sink delay from the trip to 10 mA" {
    # VOUT rises 0.1 V in 1 us from 20 us, so it crosses 2.53 V at 20.3 us; the sink
    # reaches 10 mA at 20.36 us
    set result [release::figures [release_wave 0.1 0.05 5e-6] 2.53]
    harness::near [dict get $result sink_delay_ns] 60.0 0.5 "delay"
    harness::near [dict get $result sink_peak_ma] 20.0 1e-6 "sink peak"
    harness::near [dict get $result sink_before_na] 0.0 1e-9 "sink before"
    harness::near [dict get $result sink_trip_v] 2.53 1e-9 "trip"
}

harness::check "a higher trip shortens the delay, and a sink ahead of the trip reads negative" {
    # trip at 2.54 V is crossed at 20.4 us
    set result [release::figures [release_wave 0.1 0.05 5e-6] 2.54]
    harness::near [dict get $result sink_delay_ns] -40.0 0.5 "delay"
    set result [release::figures [release_wave 0.1 0.05 5e-6 1e-6 20.41e-6] 2.53]
    harness::near [dict get $result sink_delay_ns] 160.0 0.5 "delay"
}

harness::check "a sink that never reaches 10 mA fails" {
    set columns [release_wave 0.1 0.05 5e-6]
    dict set columns sink [lmap value [dict get $columns sink] {expr {$value / 4.0}}]
    harness::fails [list release::figures $columns 2.53] "*no rise through 10e-3*"
}

harness::check "trip read where the forced sweep first passes 1 mA" {
    # the current rises tenfold a millivolt and is 1 mA at 2.521 V
    set rows {}
    for {set step 0} {$step <= 40} {incr step} {
        set vout [expr {2.50 + 1e-3 * $step}]
        lappend rows [list $vout [expr {1e-4 * pow(10.0, ($vout - 2.520) / 1e-3)}]]
    }
    harness::near [release::trip $rows] 2.521 1e-9 "trip"
    set shifted [lmap row $rows {list [expr {[lindex $row 0] + 0.010}] [lindex $row 1]}]
    harness::near [release::trip $shifted] 2.531 1e-9 "trip moved by 10 mV"
}

harness::check "trip interpolated between the forced points" {
    harness::near [release::trip {{2.51 1e-9} {2.52 0.5e-3} {2.53 1.5e-3} {2.54 2e-3}}] 2.525 1e-9 "trip"
}

harness::check "a sink that stays off over the sweep fails" {
    harness::fails {release::trip {{2.50 1e-9} {2.51 2e-9} {2.60 5e-4}}} "*never reaches 1 mA*"
}

harness::check "a garbled trip table fails" {
    set path [harness::table {{2.50 1e-9} {2.51 nan}}]
    harness::fails [list post::read_rows $path 2] "*not a finite number*"
    set path [harness::table {{2.50 1e-9 3} {2.51 2e-9 3}}]
    harness::fails [list post::read_rows $path 2] "*fields, not 2*"
}
