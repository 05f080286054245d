# Load-step figures
source [file join [file dirname [info script]] transient.tcl]

namespace eval loadstep {
    variable names {vout load}
}

# undershoot below the level held before the step
proc loadstep::figures {columns} {
    set times [dict get $columns time]
    set vout [dict get $columns vout]
    set load [dict get $columns load]
    set middle [expr {0.5 * ([lindex $load 0] + [lindex $load end])}]
    set t_step [transient::cross $times $load $middle rise]
    set before [transient::mean $times $vout [expr {$t_step - 2e-6}] [expr {$t_step - 0.5e-6}]]
    set lowest [transient::extreme $times $vout $t_step [lindex $times end] min]
    set after [transient::mean $times $vout [expr {[lindex $times end] - 2e-6}] [lindex $times end]]
    return [dict create undershoot_mv [expr {1000.0 * ($before - $lowest)}] \
        vout_before_v $before vout_after_v $after]
}
