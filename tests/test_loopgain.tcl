# Loop-gain margin tests
source [file join [file dirname [info script]] .. lib loopgain.tcl]

# sample a two-pole loop gain, T = a0 / ((1 + jf/p1)(1 + jf/p2)), times sign
proc two_pole {a0 p1 p2 {sign 1.0}} {
    set rows {}
    for {set index 0} {$index <= 700} {incr index} {
        set frequency [expr {10.0 ** (1.0 + $index / 100.0)}]
        set x1 [expr {$frequency / $p1}]
        set x2 [expr {$frequency / $p2}]
        # 1 / ((1 + j x1)(1 + j x2)) = (1 - x1 x2 - j (x1 + x2)) / |.|^2
        set re [expr {1.0 - $x1 * $x2}]
        set im [expr {-($x1 + $x2)}]
        set norm [expr {$re * $re + $im * $im}]
        lappend rows [list $frequency [expr {$sign * $a0 * $re / $norm}] [expr {$sign * $a0 * $im / $norm}]]
    }
    return $rows
}

# exact margin of the same loop, by bisection on |T| = 1
proc two_pole_margin {a0 p1 p2} {
    set low 1.0
    set high 1e9
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$a0 / sqrt((1 + ($middle / $p1) ** 2) * (1 + ($middle / $p2) ** 2))}]
        if {$magnitude > 1.0} { set low $middle } else { set high $middle }
    }
    set pi [expr {acos(-1)}]
    set phase [expr {-(atan($low / $p1) + atan($low / $p2)) * 180.0 / $pi}]
    return [list $low [expr {180.0 + $phase}]]
}

harness::check "two-pole loop gives its exact margin" {
    lassign [two_pole_margin 1000.0 1e3 1e6] frequency margin
    set result [loopgain::margins [two_pole 1000.0 1e3 1e6]]
    harness::near [dict get $result pm_deg] $margin 0.2 "phase margin"
    harness::near [expr {[dict get $result ugf_hz] / $frequency}] 1.0 0.01 "crossover ratio"
    harness::near [dict get $result phase_lf_deg] -0.6 0.1 "low-frequency phase"
}

harness::check "second pole at half the frequency lowers the margin" {
    lassign [two_pole_margin 1000.0 1e3 5e5] frequency margin
    set result [loopgain::margins [two_pole 1000.0 1e3 5e5]]
    harness::near [dict get $result pm_deg] $margin 0.2 "phase margin"
    if {abs([dict get $result pm_deg] - 38.8) > 0.5} {
        error "margin [dict get $result pm_deg] is not the 38.8 degrees of this loop"
    }
}

harness::check "positive feedback shows 180 degrees at low frequency" {
    set result [loopgain::margins [two_pole 1000.0 1e3 1e6 -1.0]]
    harness::near [expr {abs([dict get $result phase_lf_deg])}] 180.0 1.0 "low-frequency phase"
}

# rows from magnitude and phase in degrees
proc polar_rows {points} {
    set rows {}
    foreach point $points {
        lassign $point frequency magnitude degrees
        set radians [expr {$degrees * acos(-1) / 180.0}]
        lappend rows [list $frequency [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
    }
    return $rows
}

harness::check "worst of two crossings, in either order" {
    # gain falls through unity twice, with 80 then 30 degrees of margin
    set result [loopgain::margins [polar_rows {{10 10 -90} {100 2 -100} {200 0.5 -100} {1000 2 -150} {2000 0.5 -150}}]]
    harness::near [dict get $result pm_deg] 30.0 1e-6 "margin, worse crossing second"
    if {[dict get $result crossings] != 2} { error "found [dict get $result crossings] crossings" }
    # and with 30 then 80 degrees
    set result [loopgain::margins [polar_rows {{10 10 -90} {100 2 -150} {200 0.5 -150} {1000 2 -100} {2000 0.5 -100}}]]
    harness::near [dict get $result pm_deg] 30.0 1e-6 "margin, worse crossing first"
    harness::near [dict get $result ugf_hz] [expr {sqrt(100 * 200)}] 1e-6 "frequency of the worse crossing"
}

harness::check "a loop that never crosses unity fails" {
    harness::fails {loopgain::margins {{10 0.5 0} {100 0.2 0}}} "*never falls*"
}

harness::check "a missing table fails" {
    harness::fails {loopgain::read_table /nonexistent/loopgain.txt} "*missing*"
}

harness::check "a garbled table fails" {
    set path [harness::table {{1e3 1.0 0.0} {2e3 abc 0.0}}]
    harness::fails [list loopgain::read_table $path] "*not a finite number*"
    file delete $path
    set path [harness::table {{1e3 1.0} {2e3 0.5 0.0}}]
    harness::fails [list loopgain::read_table $path] "*fields*"
    file delete $path
}

harness::check "the smaller margin of the two breaks, in either order" {
    set low [two_pole 1000.0 1e3 5e5]
    set high [two_pole 1000.0 1e3 1e6]
    lassign [two_pole_margin 1000.0 1e3 5e5] frequency margin
    set result [loopgain::both $low $high]
    harness::near [dict get $result pm_deg] $margin 0.2 "margin, buffer break worse"
    harness::near [dict get $result pm_buffer_deg] $margin 0.2 "buffer margin"
    harness::near [expr {[dict get $result ugf_hz] / $frequency}] 1.0 0.01 "crossover of the worse break"
    set result [loopgain::both $high $low]
    harness::near [dict get $result pm_deg] $margin 0.2 "margin, gate break worse"
    harness::near [dict get $result pm_gate_deg] $margin 0.2 "gate margin"
    if {[dict get $result pm_buffer_deg] <= [dict get $result pm_gate_deg]} {
        error "the buffer margin should be the larger one here"
    }
}

harness::check "the output impedance's peak and its frequency" {
    set rows [polar_rows {{1e3 1.0 0} {1e4 1.2 -10} {1e5 2.0 -40} {1e6 0.5 -80}}]
    set result [loopgain::peak $rows]
    harness::near [dict get $result zout_peak_ratio] 2.0 1e-9 "peak ratio"
    harness::near [dict get $result zout_peak_hz] 1e5 1e-6 "peak frequency"
    set result [loopgain::peak [lreverse $rows]]
    harness::near [dict get $result zout_peak_ratio] 2.0 1e-9 "peak ratio, reversed"
}
