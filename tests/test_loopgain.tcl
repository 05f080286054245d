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

# sample a loop with a double pole, a lead zero and a far pole,
# T = a0 (1 + jf/zero) / ((1 + jf/pole)^2 (1 + jf/far))
proc lag_loop {a0 pole zero far} {
    set rows {}
    for {set index 0} {$index <= 700} {incr index} {
        set frequency [expr {10.0 ** ($index / 100.0)}]
        set magnitude [expr {$a0 * sqrt(1 + ($frequency / $zero) ** 2)
            / ((1 + ($frequency / $pole) ** 2) * sqrt(1 + ($frequency / $far) ** 2))}]
        set phase [expr {atan($frequency / $zero) - 2.0 * atan($frequency / $pole) - atan($frequency / $far)}]
        lappend rows [list $frequency [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
    }
    return $rows
}

# valley of the same loop by hand
# Without the far pole, the distance 180 - 2 atan(f/pole) + atan(f/zero) is least where
# f^2 = pole zero (2 zero - pole) / (zero - 2 pole). The far pole's own phase there is
# then taken off, since the shift it gives that frequency changes the least only to
# second order.
proc lag_valley {pole zero far} {
    set degrees [expr {180.0 / acos(-1)}]
    set frequency [expr {sqrt($pole * $zero * (2.0 * $zero - $pole) / ($zero - 2.0 * $pole))}]
    set distance [expr {180.0 - (2.0 * atan($frequency / $pole) - atan($frequency / $zero)
        + atan($frequency / $far)) * $degrees}]
    return [list $frequency $distance]
}

harness::check "a loop with a double pole and a lead zero gives its valley" {
    lassign [lag_valley 10.0 1e3 1e6] frequency distance
    harness::near $distance 16.14 0.01 "valley by hand"
    set result [loopgain::valley [lag_loop 1e6 10.0 1e3 1e6]]
    harness::near [dict get $result valley_deg] $distance 0.01 "valley"
    harness::near [expr {[dict get $result valley_hz] / $frequency}] 1.0 0.02 "valley frequency ratio"
    harness::near [dict get $result valley_phase_deg] [expr {$distance - 180.0}] 0.01 "phase at the valley"
    if {[dict get [loopgain::margins [lag_loop 1e6 10.0 1e3 1e6]] pm_deg] < 80.0} {
        error "the crossover should not set the valley of this loop"
    }
}

harness::check "a phase below -180 degrees counts by its distance" {
    # 10 degrees past -180 at 100 Hz, with 48.4 at the crossover
    set result [loopgain::valley [polar_rows {{10 100 -90} {100 50 -190} {1000 10 -170} {10000 0.5 -120}}]]
    harness::near [dict get $result valley_deg] 10.0 1e-6 "valley past -180"
    harness::near [dict get $result valley_hz] 100.0 1e-6 "valley frequency"
    # unwrapped to -525 degrees, 15 from -540
    set result [loopgain::valley [polar_rows {{10 100 -100} {20 50 -250} {30 20 -400} {40 10 -525} {50 0.5 -600}}]]
    harness::near [dict get $result valley_deg] 15.0 1e-6 "valley near -540"
    harness::near [dict get $result valley_hz] 40.0 1e-6 "valley frequency near -540"
}

harness::check "points below unity are left out and the crossings count" {
    # the falling crossing lies halfway in log magnitude, at -145 degrees
    set result [loopgain::valley [polar_rows {{10 10 -90} {100 2 -120} {200 0.5 -170} {400 0.2 -179}}]]
    harness::near [dict get $result valley_deg] 35.0 1e-6 "valley at the falling crossing"
    harness::near [dict get $result valley_hz] [expr {sqrt(100 * 200)}] 1e-6 "falling crossing"
    # the gain dips below unity at -178 degrees and rises again through -154
    set result [loopgain::valley [polar_rows {{10 10 -90} {100 0.5 -100} {200 0.5 -178} {400 2 -130} {800 0.5 -130}}]]
    harness::near [dict get $result valley_deg] 26.0 1e-6 "valley at the rising crossing"
    harness::near [dict get $result valley_hz] [expr {sqrt(200 * 400)}] 1e-6 "rising crossing"
}

harness::check "the smaller valley of the two breaks, in either order" {
    lassign [lag_valley 10.0 3e3 1e6] low_frequency low
    lassign [lag_valley 10.0 1e3 1e6] high_frequency high
    harness::near $low 9.33 0.01 "smaller valley by hand"
    set deep [lag_loop 1e6 10.0 3e3 1e6]
    set shallow [lag_loop 1e6 10.0 1e3 1e6]
    set result [loopgain::both $deep $shallow]
    harness::near [dict get $result valley_deg] $low 0.01 "valley, buffer break worse"
    harness::near [dict get $result valley_buffer_deg] $low 0.01 "buffer valley"
    harness::near [dict get $result valley_gate_deg] $high 0.01 "gate valley"
    harness::near [expr {[dict get $result valley_hz] / $low_frequency}] 1.0 0.02 "frequency of the worse valley"
    set result [loopgain::both $shallow $deep]
    harness::near [dict get $result valley_deg] $low 0.01 "valley, gate break worse"
    harness::near [dict get $result valley_buffer_deg] $high 0.01 "buffer valley, reversed"
    harness::near [dict get $result valley_gate_deg] $low 0.01 "gate valley, reversed"
    harness::near [expr {[dict get $result valley_hz] / $low_frequency}] 1.0 0.02 "frequency, reversed"
}

harness::check "a loop never above unity has no valley" {
    harness::fails {loopgain::valley {{10 0.5 0} {100 0.2 0}}} "*never exceeds unity*"
    harness::fails {loopgain::valley {{10 10 0} {100 5 -5}}} "*end of the sweep*"
}

harness::check "the valley of a missing or garbled table fails" {
    harness::fails {loopgain::valley [loopgain::read_table /nonexistent/loopgain.txt]} "*missing*"
    set path [harness::table {{1e3 10.0 0.0} {2e3 nan 0.0} {4e3 0.1 0.0}}]
    harness::fails {loopgain::valley [loopgain::read_table $path]} "*not a finite number*"
    file delete $path
    set path [harness::table {{1e3 10.0 0.0}}]
    harness::fails {loopgain::valley [loopgain::read_table $path]} "*fewer than two rows*"
    file delete $path
}

set loopgain_post [file normalize [file join [file dirname [info script]] .. benches loopgain_post.tcl]]

harness::check "the stability post script prints the valley and fails without a table" {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        "kilvane_loopgain_[pid]_[incr ::harness::serial]"]
    file mkdir $folder
    foreach {name rows} [list loopgain_out.txt [lag_loop 1e6 10.0 1e3 1e6] \
            loopgain_gate.txt [lag_loop 1e6 10.0 3e3 1e6] zout.txt [two_pole 1.0 1e3 1e6]] {
        set channel [open [file join $folder $name] w]
        foreach row $rows { puts $channel [join $row " "] }
        close $channel
    }
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    set failed [catch {exec tclsh $loopgain_post 2>@1} text]
    file delete [file join $folder loopgain_gate.txt]
    set missing [catch {exec tclsh $loopgain_post 2>@1} missing_text]
    if {$saved eq ""} { unset ::env(SIGNOFF_DIR) } else { set ::env(SIGNOFF_DIR) $saved }
    file delete -force $folder

    if {$failed} { error "the post script failed: $text" }
    if {![regexp -line {^valley_deg = (\S+)$} $text -> valley]} {
        error "no valley_deg line in: $text"
    }
    harness::near $valley [lindex [lag_valley 10.0 3e3 1e6] 1] 0.01 "printed valley"
    if {!$missing} { error "the post script passed without the gate table" }
    if {[string match "*valley_deg =*" $missing_text]} { error "a valley was printed without the gate table" }
}
