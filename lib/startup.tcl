# Start-up figures
source [file join [file dirname [info script]] transient.tcl]

namespace eval startup {
    # vectors in the order the startup deck writes them
    variable names {vout gate out en run load ivin code4 code3 code2 code1 code0 ready clk sink}
    variable nominal 2.5
}

# last time at which the clock crosses level, either way
proc startup::clock_stop {times clock level} {
    set stop {}
    set previous_time {}
    foreach time $times value $clock {
        if {$previous_time ne "" && (($previous_value < $level && $value >= $level)
                || ($previous_value > $level && $value <= $level))} {
            set share [expr {($level - $previous_value) / double($value - $previous_value)}]
            set stop [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {$stop eq ""} { error "the clock never toggles" }
    return $stop
}

# number of times values rise through level
proc startup::rises {values level} {
    set count 0
    set previous {}
    foreach value $values {
        if {$previous ne "" && $previous < $level && $value >= $level} { incr count }
        set previous $value
    }
    return $count
}

# figures from the start-up waveforms
# vlogic is the logic supply, for the thresholds of EN, RUN, READY, CLK and the code pins.
# The bench may stop the clock once READY is asserted, so READY must rise before the
# clock's last edge or the figures fail.
# The load step starts where the load has moved 1% of the way to the heavy load.
# The light load is read over the 2 us before that, the heavy load over the
# 2 us before the end, so each is read at least 50 us after it is set.
# The step's settling counts from the step to the last moment outside 10 mV of the
# heavy-load level. The sink's pulses and peak cover the whole run.
# A run whose LOAD column moves by no more than 0.1% (the simulator's rounding) is a
# start-up alone: its one load is read over the last 2 us, at least 50 us after enable,
# and it has no step figures.
proc startup::figures {columns vlogic} {
    variable nominal
    set times [dict get $columns time]
    set end [lindex $times end]
    set half [expr {$vlogic / 2.0}]
    set vout [dict get $columns vout]

    # events
    set t_enable [transient::cross $times [dict get $columns en] $half rise]
    set t_release [transient::cross $times [dict get $columns run] $half rise $t_enable]
    set load [dict get $columns load]
    set light [lindex $load 0]
    set heavy [lindex $load end]
    set load_max [transient::extreme $times $load 0 $end max]
    set load_min [transient::extreme $times $load 0 $end min]
    set stepped [expr {$load_max - $load_min > 1e-3 * max(abs($load_max), abs($load_min))}]
    if {$stepped} {
        set t_step [transient::cross $times $load [expr {$light + 0.01 * ($heavy - $light)}] rise]
        if {$t_step - $t_enable < 50e-6 || $end - $t_step < 50e-6} {
            error "each load must last at least 50 us after it is set"
        }
    } else {
        set t_step $end
        if {$end - $t_enable < 52e-6} {
            error "a start-up alone must run at least 52 us after enable"
        }
    }

    # READY before the clock stops
    if {[catch {transient::cross $times [dict get $columns ready] $half rise $t_enable} t_ready]} {
        error "READY never rises"
    }
    set t_clock_stop [startup::clock_stop $times [dict get $columns clk] $half]
    if {$t_ready >= $t_clock_stop} {
        error [format "READY rises at %.3f us, after the clock stops at %.3f us" \
            [expr {1e6 * $t_ready}] [expr {1e6 * $t_clock_stop}]]
    }

    # regulated values and errors
    set light_vout [transient::mean $times $vout [expr {$t_step - 2e-6}] $t_step]
    set heavy_vout [transient::mean $times $vout [expr {$end - 2e-6}] $end]
    set light_error [expr {1000.0 * abs($light_vout - $nominal)}]
    set heavy_error [expr {1000.0 * abs($heavy_vout - $nominal)}]

    # settling and overshoot of the start-up
    set band [expr {0.01 * $light_vout}]
    set t_settled [transient::settled $times $vout $light_vout $band $t_enable $t_step]
    set peak [transient::extreme $times $vout 0 $t_step max]

    # settling of the load step within 10 mV
    if {$stepped} {
        set t_step_settled [transient::settled $times $vout $heavy_vout 10e-3 $t_step $end]
    }

    # overshoot sink
    set sink [dict get $columns sink]
    set sink_pulses [startup::rises $sink 5e-3]
    set sink_peak [transient::extreme $times $sink 0 $end max]

    # pass current in the 2 us after release
    set pass_peak [transient::extreme $times [dict get $columns ivin] $t_release [expr {$t_release + 2e-6}] max]

    # trimmed code at the end
    set code 0
    foreach bit {code4 code3 code2 code1 code0} {
        set level [lindex [dict get $columns $bit] end]
        set code [expr {2 * $code + ($level > $half)}]
    }
    set ready [expr {[lindex [dict get $columns ready] end] > $half}]

    set figures [dict create \
        vout_final_v $light_vout \
        vout_error_mv [expr {max($light_error, $heavy_error)}] \
        t_settle_us [expr {1e6 * ($t_settled - $t_enable)}] \
        vout_peak_v $peak \
        t_release_us [expr {1e6 * ($t_release - $t_enable)}] \
        pass_peak_ma [expr {1e3 * $pass_peak}] \
        sink_pulses $sink_pulses \
        sink_peak_ma [expr {1e3 * $sink_peak}] \
        code $code \
        ready $ready]
    set changes [list enable $t_enable]
    if {$stepped} {
        dict set figures error_light_mv $light_error
        dict set figures error_heavy_mv $heavy_error
        dict set figures vout_heavy_v $heavy_vout
        dict set figures t_step_10mv_us [expr {1e6 * ($t_step_settled - $t_step)}]
        lappend changes step $t_step
    }

    # output after each load change
    foreach {label start} $changes {
        foreach delay {5 15 30 50} {
            set when [expr {$start + $delay * 1e-6}]
            if {$when <= $end} {
                dict set figures vout_${label}_${delay}us_v [transient::at $times $vout $when]
            }
        }
    }
    return $figures
}
