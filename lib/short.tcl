# Output-short figures
source [file join [file dirname [info script]] transient.tcl]

namespace eval short {
    # vectors in the order the short deck writes them
    variable names {short vout out lag gate limit run ready clk ivin pass sink hold}
}

# find the times at which values cross level in one direction within a window
proc short::crossings {times values level direction from to} {
    set found {}
    set previous {}
    foreach time $times value $values {
        if {$previous ne "" && $time > $from && $time <= $to} {
            if {($direction eq "rise" && $previous < $level && $value >= $level)
                    || ($direction eq "fall" && $previous >= $level && $value < $level)} {
                lappend found $time
            }
        }
        set previous $value
    }
    return $found
}

# time that values spend above level within a window
proc short::time_above {times values level from to} {
    set total 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $from && $previous_time < $to && $previous_value >= $level} {
            set total [expr {$total + min($time, $to) - max($previous_time, $from)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $total
}

# measure the short's waveforms
# The short lasts while its control is above one half, and the logic levels are read at
# half of VDDL, taken from the clock's highest value. The limit is the mean pass current
# over one microsecond that ends 0.1 us before RUN first falls or the restart first holds
# in the short, or before the removal when neither happens, so that the pass device's
# turn-off is left out. A shorter
# overload is read from its start. The settled level is the mean over the last 2 us, and
# the recovery counts from the removal to the last moment outside 1% of it. READY's time
# counts from the removal to its last rise, and is zero when READY stays high. The output's
# ringing is its peak-to-peak about a 1 us moving average from half a microsecond after its
# peak after the removal. The restart's hold is counted where it rises through 1 V, below
# half of any supply.
proc short::figures {columns} {
    set times [dict get $columns time]
    set end [lindex $times end]
    set control [dict get $columns short]
    set t_short [transient::cross $times $control 0.5 rise]
    set t_removal [transient::cross $times $control 0.5 fall $t_short]
    if {$end - $t_removal < 20e-6} { error "the run must go on at least 20 us after the removal" }
    set vlogic [transient::extreme $times [dict get $columns clk] 0.0 $end max]
    if {$vlogic < 0.5} { error "the clock never rose" }
    set half [expr {0.5 * $vlogic}]

    # find the retries and the limit before the first
    set run [dict get $columns run]
    set falls [short::crossings $times $run $half fall $t_short $t_removal]
    set pass [dict get $columns pass]
    set holds [short::crossings $times [dict get $columns hold] 1.0 rise $t_short $t_removal]
    set t_limit $t_removal
    foreach first [list [lindex $falls 0] [lindex $holds 0]] {
        if {$first ne "" && $first < $t_limit} { set t_limit $first }
    }
    set from [expr {max($t_short, $t_limit - 1.1e-6)}]
    set to [expr {$t_limit - 0.1e-6}]
    if {$to - $from < 0.5e-6} { error "RUN fell within 0.6 us of the short" }
    set i_limit [transient::mean $times $pass $from $to]

    # read the recovery
    set vout [dict get $columns vout]
    set final [transient::mean $times $vout [expr {$end - 2e-6}] $end]
    set t_settled [transient::settled $times $vout $final [expr {0.01 * $final}] $t_removal $end]
    set ready [dict get $columns ready]
    if {[lindex $ready end] < $half} { error "READY is low at the end of the run" }
    set ready_rises [short::crossings $times $ready $half rise $t_removal $end]
    set t_ready [expr {[llength $ready_rises] ? [lindex $ready_rises end] : $t_removal}]

    # read the output's ringing from half a microsecond after its peak
    lassign [transient::peak $times $vout $t_removal $end] t_vout_peak vout_peak

    return [dict create \
        i_limit_ma [expr {1e3 * $i_limit}] \
        pass_peak_ma [expr {1e3 * [transient::extreme $times $pass $t_short $t_removal max]}] \
        i_short_avg_ma [expr {1e3 * [transient::mean $times [dict get $columns ivin] $t_short $t_removal]}] \
        retries [llength $falls] \
        flag_rises [llength [short::crossings $times [dict get $columns limit] $half rise $t_short $t_removal]] \
        holds [llength $holds] \
        ready_short_us [expr {1e6 * [short::time_above $times $ready $half [expr {$t_short + 2e-6}] $t_removal]}] \
        vout_before_v [transient::mean $times $vout [expr {$t_short - 2.1e-6}] [expr {$t_short - 0.1e-6}]] \
        out_removal_v [transient::at $times [dict get $columns out] $t_removal] \
        lag_removal_v [transient::at $times [dict get $columns lag] $t_removal] \
        vout_peak_v $vout_peak \
        removal_ring_mv [expr {1e3 * [transient::ringing $times $vout [expr {$t_vout_peak + 0.5e-6}] $end 1e-6]}] \
        sink_peak_ma [expr {1e3 * [transient::extreme $times [dict get $columns sink] $t_removal $end max]}] \
        t_recover_us [expr {1e6 * ($t_settled - $t_removal)}] \
        t_ready_us [expr {1e6 * ($t_ready - $t_removal)}] \
        vout_final_v $final]
}
