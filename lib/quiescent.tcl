# Quiescent current figures
source [file join [file dirname [info script]] transient.tcl]

namespace eval quiescent {
    # vectors in the order the iq deck writes them
    variable names {ivin ivddl ibias vout}
}

# mean supply currents over the last 20 us, once the macro is idle
proc quiescent::figures {columns} {
    set times [dict get $columns time]
    set end [lindex $times end]
    set from [expr {$end - 20e-6}]
    if {$from < 40e-6} { error "the run is too short to be idle for 20 us" }
    return [dict create \
        iq_ua [expr {1e6 * [transient::mean $times [dict get $columns ivin] $from $end]}] \
        ilogic_ua [expr {1e6 * [transient::mean $times [dict get $columns ivddl] $from $end]}] \
        ibias_ua [expr {1e6 * [transient::mean $times [dict get $columns ibias] $from $end]}] \
        vout_idle_v [transient::mean $times [dict get $columns vout] $from $end]]
}
