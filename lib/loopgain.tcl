# Loop-gain margins
source [file join [file dirname [info script]] post.tcl]

namespace eval loopgain {}

# read frequency, real and imaginary columns written by wrdata
proc loopgain::read_table {path} {
    return [post::read_rows $path 3]
}

# frequency, magnitude and phase in degrees of each row
# The phase is unwrapped from the lowest frequency, so a loop with positive
# feedback shows about 180 degrees there.
proc loopgain::points {rows} {
    set pi [expr {acos(-1)}]
    set previous_phase {}
    set offset 0.0
    set points {}
    foreach row $rows {
        lassign $row frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        set phase [expr {atan2($imaginary, $real) * 180.0 / $pi}]
        if {$previous_phase ne ""} {
            while {$phase + $offset - $previous_phase > 180.0} { set offset [expr {$offset - 360.0}] }
            while {$phase + $offset - $previous_phase < -180.0} { set offset [expr {$offset + 360.0}] }
        }
        set phase [expr {$phase + $offset}]
        set previous_phase $phase
        lappend points [list $frequency $magnitude $phase]
    }
    return $points
}

# frequency and phase where the gain passes unity between two points
# Both are interpolated on a log-frequency, log-magnitude line.
proc loopgain::unity {before after} {
    lassign $before f1 m1 p1
    lassign $after f2 m2 p2
    set share [expr {log($m1) / (log($m1) - log($m2))}]
    set frequency [expr {exp(log($f1) + $share * (log($f2) - log($f1)))}]
    return [list $frequency [expr {$p1 + $share * ($p2 - $p1)}]]
}

# phase margin, crossover and low-frequency phase
# Every unity-gain crossing from above counts, and the smallest margin is the
# one returned.
proc loopgain::margins {rows} {
    set points [loopgain::points $rows]

    set crossings {}
    for {set index 1} {$index < [llength $points]} {incr index} {
        set before [lindex $points [expr {$index - 1}]]
        set after [lindex $points $index]
        if {[lindex $before 1] >= 1.0 && [lindex $after 1] < 1.0} {
            lassign [loopgain::unity $before $after] frequency phase
            lappend crossings [list $frequency [expr {180.0 + $phase}]]
        }
    }
    if {[llength $crossings] == 0} {
        error "the loop gain never falls through unity"
    }

    set worst [lindex $crossings 0]
    foreach crossing $crossings {
        if {[lindex $crossing 1] < [lindex $worst 1]} { set worst $crossing }
    }
    lassign [lindex $points 0] f0 m0 p0
    return [dict create pm_deg [lindex $worst 1] ugf_hz [lindex $worst 0] \
        phase_lf_deg $p0 gain_lf_db [expr {20.0 * log10($m0)}] crossings [llength $crossings]]
}

# distance of a phase in degrees from the nearest odd multiple of 180
proc loopgain::from_inversion {phase} {
    set offset [expr {fmod($phase - 180.0, 360.0)}]
    if {$offset > 180.0} { set offset [expr {$offset - 360.0}] }
    if {$offset < -180.0} { set offset [expr {$offset + 360.0}] }
    return [expr {abs($offset)}]
}

# least distance of the phase from -180 degrees wherever the loop gain exceeds 1
# The unity crossings bound that region, so they count at their interpolated phase
# beside the points above unity. A valley at the region's edge then does not depend on
# where the samples fall.
proc loopgain::valley {rows} {
    set points [loopgain::points $rows]

    # gather the points above unity and the crossings between them
    set candidates {}
    for {set index 0} {$index < [llength $points]} {incr index} {
        set point [lindex $points $index]
        if {[lindex $point 1] >= 1.0} {
            lappend candidates [list [lindex $point 0] [lindex $point 2]]
        }
        if {$index > 0} {
            set before [lindex $points [expr {$index - 1}]]
            if {([lindex $before 1] >= 1.0) != ([lindex $point 1] >= 1.0)} {
                lappend candidates [loopgain::unity $before $point]
            }
        }
    }
    if {[llength $candidates] == 0} {
        error "the loop gain never exceeds unity"
    }
    if {[lindex $points end 1] >= 1.0} {
        error "the loop gain still exceeds unity at the end of the sweep"
    }

    # keep the one nearest an inversion
    set worst {}
    foreach candidate $candidates {
        lassign $candidate frequency phase
        set distance [loopgain::from_inversion $phase]
        if {$worst eq "" || $distance < [lindex $worst 1]} {
            set worst [list $frequency $distance $phase]
        }
    }
    return [dict create valley_deg [lindex $worst 1] valley_hz [lindex $worst 0] \
        valley_phase_deg [lindex $worst 2]]
}

# smaller margin of the two breaks, with each break's own figures
# The break at the buffer input leaves the buffer's sense loop closed, and the
# one at the pass gate opens it too, so each can read the higher margin.
proc loopgain::both {buffer_rows gate_rows} {
    set buffer [loopgain::margins $buffer_rows]
    set gate [loopgain::margins $gate_rows]
    set figures [dict create]
    foreach {label result} [list buffer $buffer gate $gate] {
        dict set figures pm_${label}_deg [dict get $result pm_deg]
        dict set figures ugf_${label}_hz [dict get $result ugf_hz]
        dict set figures crossings_${label} [dict get $result crossings]
    }
    set worst [expr {[dict get $buffer pm_deg] <= [dict get $gate pm_deg] ? $buffer : $gate}]
    dict set figures pm_deg [dict get $worst pm_deg]
    dict set figures ugf_hz [dict get $worst ugf_hz]
    dict set figures phase_lf_deg [dict get $buffer phase_lf_deg]
    dict set figures gain_lf_db [dict get $buffer gain_lf_db]

    # take the smaller phase valley of the two breaks
    set buffer [loopgain::valley $buffer_rows]
    set gate [loopgain::valley $gate_rows]
    dict set figures valley_buffer_deg [dict get $buffer valley_deg]
    dict set figures valley_gate_deg [dict get $gate valley_deg]
    set worst [expr {[dict get $buffer valley_deg] <= [dict get $gate valley_deg] ? $buffer : $gate}]
    dict set figures valley_deg [dict get $worst valley_deg]
    dict set figures valley_hz [dict get $worst valley_hz]
    return $figures
}

# largest magnitude of a complex ratio and its frequency
proc loopgain::peak {rows} {
    set best -1.0
    set where 0.0
    foreach row $rows {
        lassign $row frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude > $best} {
            set best $magnitude
            set where $frequency
        }
    }
    return [dict create zout_peak_ratio $best zout_peak_hz $where]
}
