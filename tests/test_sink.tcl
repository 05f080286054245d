# Overshoot sink loop figure tests
source [file join [file dirname [info script]] .. lib sink.tcl]
set sink_post_script [file normalize [file join [file dirname [info script]] .. benches sink_post.tcl]]

# sample T = sign a0 / ((1 + jf/p1)(1 + jf/p2)) from 10 Hz to 100 MHz, 20 points a decade
proc sink_loop {a0 p1 p2 {sign 1.0}} {
    set rows {}
    for {set index 0} {$index <= 140} {incr index} {
        set frequency [expr {10.0 ** (1.0 + $index / 20.0)}]
        set x1 [expr {$frequency / $p1}]
        set x2 [expr {$frequency / $p2}]
        set re [expr {1.0 - $x1 * $x2}]
        set im [expr {-($x1 + $x2)}]
        set norm [expr {$re * $re + $im * $im}]
        lappend rows [list $frequency [expr {$sign * $a0 * $re / $norm}] [expr {$sign * $a0 * $im / $norm}]]
    }
    return $rows
}

# find the exact crossover and margin of the same loop by bisection on |T| = 1
proc sink_loop_margin {a0 p1 p2} {
    set low 1.0
    set high 1e9
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$a0 / sqrt((1 + ($middle / $p1) ** 2) * (1 + ($middle / $p2) ** 2))}]
        if {$magnitude > 1.0} { set low $middle } else { set high $middle }
    }
    set phase [expr {-(atan($low / $p1) + atan($low / $p2)) * 180.0 / acos(-1)}]
    return [list $low [expr {180.0 + $phase}]]
}

# write tables into a fresh folder and return it
proc sink_folder {tables} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        "kilvane_sink_[pid]_[incr ::harness::serial]"]
    file mkdir $folder
    dict for {name rows} $tables {
        set channel [open [file join $folder $name] w]
        foreach row $rows { puts $channel [join $row " "] }
        close $channel
    }
    return $folder
}

# run the sink post script on a folder
proc sink_post {folder} {
    set script $::sink_post_script
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    set failed [catch {exec tclsh $script 2>@1} text]
    if {$saved eq ""} { unset ::env(SIGNOFF_DIR) } else { set ::env(SIGNOFF_DIR) $saved }
    return [list $failed $text]
}
harness::check "one break gives its exact margin, crossover and peak gain" {
    lassign [sink_loop_margin 1000.0 1e3 1e6] frequency margin
    set result [sink::margins [sink_loop 1000.0 1e3 1e6]]
    harness::near [dict get $result pm_deg] $margin 0.3 "margin"
    harness::near [expr {[dict get $result ugf_hz] / $frequency}] 1.0 0.02 "crossover ratio"
    harness::near [dict get $result crossings] 1 0 "crossings"
    harness::near [dict get $result peak_db] 60.0 0.01 "peak gain"
}

harness::check "the worse margin of the two breaks, in either order" {
    lassign [sink_loop_margin 1000.0 1e3 2e5] low_frequency low
    lassign [sink_loop_margin 1000.0 1e3 2e6] high_frequency high
    if {$high - $low < 20.0} { error "the two loops are too close to tell apart" }
    set poor [sink_loop 1000.0 1e3 2e5]
    set good [sink_loop 1000.0 1e3 2e6]
    set result [sink::figures [dict create detector $poor pull $good]]
    harness::near [dict get $result sink_pm_deg] $low 0.3 "worst, detector worse"
    harness::near [dict get $result sink_pm_detector_deg] $low 0.3 "detector margin"
    harness::near [dict get $result sink_pm_pull_deg] $high 0.3 "pull margin"
    harness::near [expr {[dict get $result sink_ugf_hz] / $low_frequency}] 1.0 0.02 "crossover of the worse"
    set result [sink::figures [dict create detector $good pull $poor]]
    harness::near [dict get $result sink_pm_deg] $low 0.3 "worst, pull worse"
    harness::near [dict get $result sink_pm_detector_deg] $high 0.3 "detector margin, reversed"
    harness::near [dict get $result sink_pm_pull_deg] $low 0.3 "pull margin, reversed"
    harness::near [expr {[dict get $result sink_ugf_pull_hz] / $low_frequency}] 1.0 0.02 "pull crossover"
    harness::near [expr {[dict get $result sink_ugf_hz] / $low_frequency}] 1.0 0.02 "crossover, reversed"
}

harness::check "a break below unity counts as 180 degrees, in either order" {
    lassign [sink_loop_margin 1000.0 1e3 2e5] frequency margin
    set weak [sink_loop 0.01 1e3 1e6]
    set strong [sink_loop 1000.0 1e3 2e5]
    set result [sink::figures [dict create detector $strong pull $weak]]
    harness::near [dict get $result sink_pm_pull_deg] 180.0 0 "pull margin"
    harness::near [dict get $result sink_crossings_pull] 0 0 "pull crossings"
    harness::near [dict get $result sink_gain_peak_pull_db] -40.0 0.01 "pull peak gain"
    harness::near [dict get $result sink_pm_deg] $margin 0.3 "worst"
    set result [sink::figures [dict create detector $weak pull $strong]]
    harness::near [dict get $result sink_pm_detector_deg] 180.0 0 "detector margin"
    harness::near [dict get $result sink_pm_deg] $margin 0.3 "worst, reversed"
    harness::near [expr {[dict get $result sink_ugf_hz] / $frequency}] 1.0 0.02 "crossover, reversed"
}

harness::check "a loop of the wrong sign reads a negative margin" {
    set result [sink::figures [dict create detector [sink_loop 1000.0 1e3 2e6 -1.0] pull [sink_loop 0.01 1e3 1e6]]]
    if {[dict get $result sink_pm_deg] >= 0.0} {
        error "positive feedback read [dict get $result sink_pm_deg] degrees"
    }
}

harness::check "breaks that both stay below unity fail" {
    harness::fails {sink::figures [dict create detector [sink_loop 0.5 1e3 1e6] pull [sink_loop 0.01 1e3 1e6]]} \
        "*reaches unity*"
}

harness::check "a break still above unity at the top of the sweep fails with its name" {
    set flat [lmap row [sink_loop 10.0 1e9 1e10] {list [lindex $row 0] 10.0 0.0}]
    harness::fails {sink::figures [dict create detector [sink_loop 1000.0 1e3 2e6] pull $flat]} \
        "pull break: *never falls*"
    harness::fails {sink::figures [dict create detector $flat pull [sink_loop 1000.0 1e3 2e6]]} \
        "detector break: *never falls*"
}

harness::check "the post script prints the worse margin of the deck's tables" {
    lassign [sink_loop_margin 1000.0 1e3 2e5] frequency margin
    set folder [sink_folder [dict create sink_detector.txt [sink_loop 1000.0 1e3 2e6] \
        sink_pull.txt [sink_loop 1000.0 1e3 2e5]]]
    lassign [sink_post $folder] failed text
    file delete -force $folder
    if {$failed} { error "the post script failed: $text" }
    if {![regexp -line {^sink_pm_deg = (\S+)$} $text -> printed]} {
        error "no sink_pm_deg line in: $text"
    }
    harness::near $printed $margin 0.3 "printed margin"
    if {![regexp -line {^sink_pm_detector_deg = (\S+)$} $text -> detector]} {
        error "no sink_pm_detector_deg line in: $text"
    }
    harness::near $detector [lindex [sink_loop_margin 1000.0 1e3 2e6] 1] 0.3 "printed detector margin"
}

harness::check "the post script fails on a missing or garbled table" {
    set folder [sink_folder [dict create sink_detector.txt [sink_loop 1000.0 1e3 2e6]]]
    lassign [sink_post $folder] failed text
    file delete -force $folder
    if {!$failed} { error "the post script passed without the pull table" }
    if {![string match "*sink_pull.txt is missing*" $text]} { error "unexpected message: $text" }
    if {[string match "*sink_pm_deg =*" $text]} { error "a margin was printed without the pull table" }

    set garbled [lreplace [sink_loop 1000.0 1e3 2e6] 70 70 {1e5 nan 0.0}]
    set folder [sink_folder [dict create sink_detector.txt $garbled sink_pull.txt [sink_loop 1000.0 1e3 2e5]]]
    lassign [sink_post $folder] failed text
    file delete -force $folder
    if {!$failed} { error "the post script passed with a garbled detector table" }
    if {![string match "*not a finite number*" $text]} { error "unexpected message: $text" }

    set short [lmap row [sink_loop 1000.0 1e3 2e5] {lrange $row 0 1}]
    set folder [sink_folder [dict create sink_detector.txt [sink_loop 1000.0 1e3 2e6] sink_pull.txt $short]]
    lassign [sink_post $folder] failed text
    file delete -force $folder
    if {!$failed} { error "the post script passed with a two-column table" }
    if {![string match "*fields, not 3*" $text]} { error "unexpected message: $text" }
}
