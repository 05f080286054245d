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

# phase margin, crossover and low-frequency phase
# Every unity-gain crossing from above counts, and the smallest margin is the
# one returned.
proc loopgain::margins {rows} {
    set points [loopgain::points $rows]

    set crossings {}
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] f1 m1 p1
        lassign [lindex $points $index] f2 m2 p2
        if {$m1 >= 1.0 && $m2 < 1.0} {
            set share [expr {log($m1) / (log($m1) - log($m2))}]
            set frequency [expr {exp(log($f1) + $share * (log($f2) - log($f1)))}]
            set phase [expr {$p1 + $share * ($p2 - $p1)}]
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
