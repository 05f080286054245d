# Transient waveform measurements
source [file join [file dirname [info script]] post.tcl]

namespace eval transient {}

# read a wrdata table of (time, value) pairs into a dict of columns
# names lists the vectors in the order the deck wrote them
proc transient::read_table {path names} {
    set columns [dict create time {}]
    foreach name $names { dict set columns $name {} }
    foreach fields [post::read_rows $path [expr {2 * [llength $names]}]] {
        dict lappend columns time [lindex $fields 0]
        set index 1
        foreach name $names {
            dict lappend columns $name [lindex $fields $index]
            incr index 2
        }
    }
    return $columns
}

# first time after start at which values cross level in direction rise or fall
proc transient::cross {times values level direction {start -1e99}} {
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $start} {
            set rising [expr {$previous_value < $level && $value >= $level}]
            set falling [expr {$previous_value > $level && $value <= $level}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                set share [expr {($level - $previous_value) / double($value - $previous_value)}]
                return [expr {$previous_time + $share * ($time - $previous_time)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    error "no $direction through $level after $start"
}

# linear interpolation at one time
proc transient::at {times values when} {
    set previous_time {}
    foreach time $times value $values {
        if {$time >= $when} {
            if {$previous_time eq "" || $time == $previous_time} { return $value }
            set share [expr {($when - $previous_time) / double($time - $previous_time)}]
            return [expr {$previous_value + $share * ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "time $when lies after the last point"
}

# mean over a window, weighted by time step
proc transient::mean {times values from to} {
    set sum 0.0
    set span 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $from && $previous_time < $to} {
            set step [expr {min($time, $to) - max($previous_time, $from)}]
            set sum [expr {$sum + $step * 0.5 * ($value + $previous_value)}]
            set span [expr {$span + $step}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {$span <= 0.0} { error "window $from to $to holds no points" }
    return [expr {$sum / $span}]
}

# extreme value over a window, max or min
proc transient::extreme {times values from to which} {
    set best {}
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        if {$best eq "" || ($which eq "max" && $value > $best) || ($which eq "min" && $value < $best)} {
            set best $value
        }
    }
    if {$best eq ""} { error "window $from to $to holds no points" }
    return $best
}

# last time in a window at which values lie outside target +- band
# Returns from itself when the waveform never leaves the band, and fails when
# it is still outside at the end of the window.
proc transient::settled {times values target band from to} {
    set last $from
    set outside 0
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        if {abs($value - $target) > $band} {
            set last $time
            set outside 1
        } else {
            set outside 0
        }
    }
    if {$outside} { error "still outside the band at the end of the window" }
    return $last
}

# find the first sample at the largest value in a window, as {time value}
proc transient::peak {times values from to} {
    set best {}
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $time $value]
        }
    }
    if {$best eq ""} { error "window $from to $to holds no points" }
    return $best
}

# peak-to-peak ringing of evenly sampled values about their centred moving average
# The average runs over window seconds, so a ripple much faster than the window reads at
# its full peak-to-peak while a smooth tail reads near zero. Only points whose whole
# window lies between from and to count.
proc transient::ringing {times values from to window} {
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    if {$step <= 0.0} { error "the samples are not evenly spaced in time" }
    set half [expr {int(round(0.5 * $window / $step))}]
    set sums [list 0.0]
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
        lappend sums $total
    }
    set low {}
    set high {}
    set count [llength $values]
    for {set index $half} {$index < $count - $half} {incr index} {
        set time [lindex $times $index]
        if {$time - 0.5 * $window < $from || $time + 0.5 * $window > $to} continue
        set mean [expr {([lindex $sums [expr {$index + $half + 1}]] - [lindex $sums [expr {$index - $half}]]) / (2 * $half + 1)}]
        set residual [expr {[lindex $values $index] - $mean}]
        if {$low eq "" || $residual < $low} { set low $residual }
        if {$high eq "" || $residual > $high} { set high $residual }
    }
    if {$low eq ""} { error "window $from to $to is shorter than the average" }
    return [expr {$high - $low}]
}
