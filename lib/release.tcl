# Load-release figures
source [file join [file dirname [info script]] transient.tcl]

namespace eval release {
    # vectors in the order the release deck writes them
    variable names {vout load out lag gate sink}
}

# forced VOUT at which the sink first carries 1 mA, from the deck's (VOUT, sink) table
proc release::trip {rows} {
    set previous {}
    foreach row $rows {
        lassign $row vout current
        if {$previous ne "" && [lindex $previous 1] < 1e-3 && $current >= 1e-3} {
            lassign $previous vout0 current0
            return [expr {$vout0 + (1e-3 - $current0) * ($vout - $vout0) / ($current - $current0)}]
        }
        set previous $row
    }
    error "the sink never reaches 1 mA over the forced range"
}

# figures from the release waveforms and the sink's trip
# The release starts where the load has fallen 1% of the way to the light load. The
# settled level is the mean over the last 2 us, and the time to 1% counts from the
# release to the last moment outside 1% of that level. The sink's delay runs from VOUT
# crossing the trip to the sink's current reaching 10 mA.
proc release::figures {columns trip} {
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

    # levels before and after
    set before [transient::mean $times $vout [expr {$t_release - 2e-6}] $t_release]
    set final [transient::mean $times $vout [expr {$end - 2e-6}] $end]

    # peak, the dip after it, and the time to 1%
    set peak [transient::extreme $times $vout $t_release $end max]
    set t_peak [transient::cross $times $vout [expr {$peak - 1e-9}] rise $t_release]
    set dip [transient::extreme $times $vout $t_peak $end min]
    set band [expr {0.01 * $final}]
    set t_settled [transient::settled $times $vout $final $band $t_release [expr {$end - 2e-6}]]
    set out_peak [transient::extreme $times [dict get $columns out] $t_release $end max]
    set lag_peak [transient::extreme $times [dict get $columns lag] $t_release $end max]

    # sink: delay from the trip to 10 mA, peak current, and current before the release
    set t_trip [transient::cross $times $vout $trip rise $t_release]
    set t_full [transient::cross $times $sink 10e-3 rise $t_release]
    set sink_peak [transient::extreme $times $sink $t_release $end max]
    set sink_before [transient::mean $times $sink [expr {$t_release - 2e-6}] $t_release]

    return [dict create \
        vout_peak_v $peak \
        vout_dip_v $dip \
        t_settle_us [expr {1e6 * ($t_settled - $t_release)}] \
        vout_before_v $before \
        vout_final_v $final \
        out_peak_v $out_peak \
        lag_peak_v $lag_peak \
        sink_trip_v $trip \
        sink_delay_ns [expr {1e9 * ($t_full - $t_trip)}] \
        sink_peak_ma [expr {1e3 * $sink_peak}] \
        sink_before_na [expr {1e9 * $sink_before}]]
}
