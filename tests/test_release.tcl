# Load-release figure tests
source [file join [file dirname [info script]] .. lib release.tcl]

# synthetic release at 20 us: a jump of height, then a dip of depth that decays with tau
proc release_wave {height depth tau {edge 1e-6}} {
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
    }
    return $columns
}

harness::check "peak, dip and time to 1% of a known release" {
    set result [release::figures [release_wave 0.1 0.05 5e-6]]
    harness::near [dict get $result vout_peak_v] 2.6 1e-4 "peak"
    harness::near [dict get $result vout_dip_v] 2.45 1e-4 "dip"
    # 1% of 2.5 V is 25 mV: the dip of 50 mV halves after tau ln 2
    set expected [expr {11.0 + 5.0 * log(2.0) - 0.01}]
    harness::near [dict get $result t_settle_us] $expected 0.05 "time to 1%"
    harness::near [dict get $result vout_final_v] 2.5 1e-6 "final output"
}

harness::check "twice the recovery time constant doubles its part of the settling" {
    set result [release::figures [release_wave 0.1 0.05 10e-6]]
    harness::near [dict get $result t_settle_us] [expr {11.0 + 10.0 * log(2.0) - 0.01}] 0.05 "time to 1%"
}

harness::check "a release that stays inside the band settles at once" {
    set result [release::figures [release_wave 0.01 0.01 5e-6]]
    harness::near [dict get $result t_settle_us] 0.0 0.011 "time to 1%"
}

harness::check "the release is found on a 100 ns edge too" {
    set result [release::figures [release_wave 0.1 0.05 5e-6 100e-9]]
    harness::near [dict get $result vout_peak_v] 2.6 1e-4 "peak"
}

harness::check "a rising load is not a release" {
    set columns [release_wave 0.1 0.05 5e-6]
    dict set columns load [lreverse [dict get $columns load]]
    harness::fails [list release::figures $columns] "*does not fall*"
}

harness::check "a missing release table fails" {
    harness::fails {transient::read_table /nonexistent/release.txt $release::names} "*missing*"
}
