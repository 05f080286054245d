# Re-enable figures
source [file join [file dirname [info script]] transient.tcl]

namespace eval reenable {
    # vectors in the order the reenable deck writes them
    variable names {vout run ibias code4 code3 code2 code1 code0}
    variable nominal 2.5
}

# figures from the re-enable waveforms
# vlogic is the logic supply, for the thresholds of RUN and the code pins. The
# output is read over the last 2 us, which must end at least 50 us after release.
proc reenable::figures {columns vlogic} {
    variable nominal
    set times [dict get $columns time]
    set end [lindex $times end]
    set half [expr {$vlogic / 2.0}]
    set vout [dict get $columns vout]

    # release and the read window
    set t_release [transient::cross $times [dict get $columns run] $half rise]
    if {$end - $t_release < 50e-6} {
        error "the output must be read at least 50 us after release"
    }
    set final [transient::mean $times $vout [expr {$end - 2e-6}] $end]

    # trimmed code at the end
    set code 0
    foreach bit {code4 code3 code2 code1 code0} {
        set level [lindex [dict get $columns $bit] end]
        set code [expr {2 * $code + ($level > $half)}]
    }

    return [dict create \
        vout_error_mv [expr {1000.0 * abs($final - $nominal)}] \
        vout_final_v $final \
        vout_release_v [transient::at $times $vout $t_release] \
        release_us [expr {1e6 * $t_release}] \
        code $code \
        ibias_ua [expr {1e6 * [transient::mean $times [dict get $columns ibias] [expr {$end - 2e-6}] $end]}]]
}
