# Overshoot sink loop figures
source [file join [file dirname [info script]] loopgain.tcl]

namespace eval sink {
    # breaks in printing order, with the tables the deck writes
    variable breaks {detector sink_detector.txt pull sink_pull.txt}
}

# measure one break: margin, crossover, crossings, highest gain and low-frequency phase
# A break whose loop gain stays below unity has no crossover. It counts as 180 degrees
# of margin, since its loop cannot encircle -1. A loop that starts near +180 degrees
# feeds back positively, and its margin is taken 360 degrees lower, so that it reads
# negative whichever way the first phase was wrapped.
proc sink::margins {rows} {
    set points [loopgain::points $rows]
    set highest 0.0
    foreach point $points {
        set highest [expr {max($highest, [lindex $point 1])}]
    }
    set peak_db [expr {$highest > 0.0 ? 20.0 * log10($highest) : -400.0}]
    set phase_lf [lindex $points 0 2]
    if {$highest < 1.0} {
        return [dict create pm_deg 180.0 ugf_hz 0.0 crossings 0 peak_db $peak_db phase_lf_deg $phase_lf]
    }
    set result [loopgain::margins $rows]
    set margin [dict get $result pm_deg]
    if {$phase_lf > 135.0} { set margin [expr {$margin - 360.0}] }
    return [dict create pm_deg $margin ugf_hz [dict get $result ugf_hz] \
        crossings [dict get $result crossings] peak_db $peak_db phase_lf_deg $phase_lf]
}

# take the worse margin of the breaks, and print each break's own figures
# tables holds the rows of each break by name.
proc sink::figures {tables} {
    set figures [dict create]
    set worst {}
    set crossing 0
    dict for {name rows} $tables {
        if {[catch {sink::margins $rows} result]} {
            error "$name break: $result"
        }
        dict set figures sink_pm_${name}_deg [dict get $result pm_deg]
        dict set figures sink_ugf_${name}_hz [dict get $result ugf_hz]
        dict set figures sink_crossings_${name} [dict get $result crossings]
        dict set figures sink_gain_peak_${name}_db [dict get $result peak_db]
        dict set figures sink_phase_lf_${name}_deg [dict get $result phase_lf_deg]
        if {[dict get $result crossings] > 0} { incr crossing }
        if {$worst eq "" || [dict get $result pm_deg] < [dict get $worst pm_deg]} {
            set worst $result
        }
    }
    if {$crossing == 0} {
        error "no break's loop gain reaches unity"
    }
    dict set figures sink_pm_deg [dict get $worst pm_deg]
    dict set figures sink_ugf_hz [dict get $worst ugf_hz]
    return $figures
}
