# Current-limit figures
source [file join [file dirname [info script]] transient.tcl]
source [file join [file dirname [info script]] loopgain.tcl]

namespace eval limit {
    # vectors in the order the limit deck writes them
    variable names {short vout out lag gate limit pass supply cell}
}

# measure the short's waveforms
# The short lasts while its control is above one half. The limit is the mean pass current
# over the last 5 us of the short. The pass current first rises above the limit, because
# the short couples OUT and the pass gate down faster than the limit acts. Ringing is the
# largest rebound once limited, from the later of that peak and the flag's rise: the rise
# of the pass current above the lowest value it has reached since, so a monotonic
# settling reads zero and an undershoot reads its recovery. The settling time counts from
# the short to the last moment outside 1% of the limit. The flag's time counts from the
# short to LIMIT rising through half of its level at the removal. With RUN held high there
# is no retry, so the removal leaves the pass device at the limit with OUT wound down;
# the output's ringing is read from half a microsecond after its peak.
proc limit::figures {columns} {
    set times [dict get $columns time]
    set end [lindex $times end]
    set control [dict get $columns short]
    set pass [dict get $columns pass]
    set limit [dict get $columns limit]
    set t_short [transient::cross $times $control 0.5 rise]
    set t_removal [transient::cross $times $control 0.5 fall $t_short]
    if {$t_removal - $t_short < 49.99e-6} { error "the short must last at least 50 us" }
    if {$end - $t_removal < 10e-6} { error "the run must go on at least 10 us after the removal" }

    # find the limit, the peak before it and the ringing after it
    set i_limit [transient::mean $times $pass [expr {$t_removal - 5e-6}] $t_removal]
    if {$i_limit <= 0.0} { error "the pass current in the short is $i_limit, not positive" }
    set band [expr {0.01 * $i_limit}]
    lassign [transient::peak $times $pass $t_short $t_removal] t_peak peak
    set t_settled [transient::settled $times $pass $i_limit $band $t_short $t_removal]

    # read the flag before the short and at its removal
    set flag_idle [transient::mean $times $limit [expr {$t_short - 2e-6}] $t_short]
    set flag_short [transient::at $times $limit $t_removal]
    set t_flag [transient::cross $times $limit [expr {0.5 * $flag_short}] rise $t_short]

    # find the output's peak after the removal, where its ringing starts
    set vout [dict get $columns vout]
    lassign [transient::peak $times $vout $t_removal $end] t_vout_peak

    # find the largest rebound once limited
    set lowest {}
    set rebound 0.0
    foreach time $times value $pass {
        if {$time < max($t_peak, $t_flag) || $time > $t_removal} continue
        if {$lowest eq "" || $value < $lowest} { set lowest $value }
        set rebound [expr {max($rebound, $value - $lowest)}]
    }

    return [dict create \
        i_limit_ma [expr {1e3 * $i_limit}] \
        pass_peak_ma [expr {1e3 * $peak}] \
        t_pass_peak_us [expr {1e6 * ($t_peak - $t_short)}] \
        limit_ring_pct [expr {100.0 * $rebound / $i_limit}] \
        t_limit_settle_us [expr {1e6 * ($t_settled - $t_short)}] \
        vin_short_ma [expr {1e3 * [transient::mean $times [dict get $columns supply] $t_short $t_removal]}] \
        vout_before_v [transient::mean $times [dict get $columns vout] [expr {$t_short - 2e-6}] $t_short] \
        out_removal_v [transient::at $times [dict get $columns out] $t_removal] \
        lag_removal_v [transient::at $times [dict get $columns lag] $t_removal] \
        gate_removal_v [transient::at $times [dict get $columns gate] $t_removal] \
        vout_peak_held_v [transient::extreme $times $vout $t_removal $end max] \
        removal_ring_mv [expr {1e3 * [transient::ringing $times $vout [expr {$t_vout_peak + 0.5e-6}] $end 1e-6]}] \
        flag_idle_v $flag_idle \
        limit_idle_na [expr {1e9 * [transient::mean $times [dict get $columns cell] [expr {$t_short - 2e-6}] $t_short]}] \
        flag_short_v $flag_short \
        t_flag_us [expr {1e6 * ($t_flag - $t_short)}]]
}

# margins of the limit's loop, broken at the pull device's gate
proc limit::loop {rows} {
    set result [loopgain::margins $rows]
    return [dict create \
        limit_pm_deg [dict get $result pm_deg] \
        limit_ugf_hz [dict get $result ugf_hz] \
        limit_gain_lf_db [dict get $result gain_lf_db] \
        limit_crossings [dict get $result crossings]]
}
