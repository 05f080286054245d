# Load-release figures
source [file join [file dirname [info script]] transient.tcl]

namespace eval release {
    # vectors in the order the release deck writes them
    variable names {vout load out lag gate sink}
}

# count the rises of values through level after start
proc release::pulses {times values level start} {
    set count 0
    set previous {}
    foreach time $times value $values {
        if {$previous ne "" && $time > $start && $previous < $level && $value >= $level} {
            incr count
        }
        set previous $value
    }
    return $count
}

# measure the release waveforms
# The release starts where the load has fallen 1% of the way to the light load. The
# settled level is the mean over the last 2 us, and the time to 1% counts from the
# release to the last moment outside 1% of that level. A sink pulse is a rise of its
# current through 5 mA after the release.
proc release::figures {columns} {
    set times [dict get $columns time]
    set end [lindex $times end]
    set vout [dict get $columns vout]
    set load [dict get $columns load]
    set sink [dict get $columns sink]
    set heavy [lindex $load 0]
    set light [lindex $load end]
    if {$light >= $heavy} { error "the load does not fall" }
    set t_release [transient::cross $times $load [expr {$heavy - 0.01 * ($heavy - $light)}] fall]
    if {$end - $t_release < 50e-6} { error "the light load must last at least 50 us" }

    # average the levels before and after
    set before [transient::mean $times $vout [expr {$t_release - 2e-6}] $t_release]
    set final [transient::mean $times $vout [expr {$end - 2e-6}] $end]

    # find the peak, the dip after it and the time to 1%
    lassign [transient::peak $times $vout $t_release $end] t_peak peak
    set dip [transient::extreme $times $vout $t_peak $end min]
    set band [expr {0.01 * $final}]
    set t_settled [transient::settled $times $vout $final $band $t_release [expr {$end - 2e-6}]]
    set out_peak [transient::extreme $times [dict get $columns out] $t_release $end max]
    set lag_peak [transient::extreme $times [dict get $columns lag] $t_release $end max]

    # read the sink's current before and after, and count its pulses
    set sink_peak [transient::extreme $times $sink $t_release $end max]
    set sink_before [transient::mean $times $sink [expr {$t_release - 2e-6}] $t_release]
    set pulses [release::pulses $times $sink 5e-3 $t_release]

    return [dict create \
        vout_peak_v $peak \
        vout_dip_v $dip \
        t_settle_us [expr {1e6 * ($t_settled - $t_release)}] \
        vout_before_v $before \
        vout_final_v $final \
        out_peak_v $out_peak \
        lag_peak_v $lag_peak \
        sink_peak_ma [expr {1e3 * $sink_peak}] \
        sink_before_na [expr {1e9 * $sink_before}] \
        sink_pulses $pulses]
}
