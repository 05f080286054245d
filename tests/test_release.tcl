# Load-release figure tests
source [file join [file dirname [info script]] .. lib release.tcl]

# shape the sink's current as pulses {start duration height} with 100 ns ramps
proc sink_current {time pulses} {
    set current 0.0
    foreach pulse $pulses {
        lassign $pulse start duration height
        set rise [expr {min(1.0, max(0.0, ($time - $start) / 100e-9))}]
        set fall [expr {min(1.0, max(0.0, ($start + $duration - $time) / 100e-9))}]
        set current [expr {max($current, $height * min($rise, $fall))}]
    }
    return $current
}

# build a release at 20 us to light mA: a jump of height, then a dip of depth that
# decays with tau
# The sink carries one 20 mA pulse from 20.31 us unless pulses are given.
proc release_wave {height depth tau args} {
    set options [dict merge {edge 1e-6 light 0.01 pulses {{20.31e-6 2e-6 20e-3}} end 120e-6} $args]
    dict with options {}
    set columns [dict create]
    foreach name [concat time $release::names] { dict set columns $name {} }
    for {set index 0} {$index <= int(round($end / 10e-9))} {incr index} {
        set time [expr {$index * 10e-9}]
        set load [expr {10.0 - (10.0 - $light) * min(1.0, max(0.0, ($time - 20e-6) / $edge))}]
        set vout 2.5
        if {$time > 20e-6} {
            set since [expr {$time - 20e-6}]
            # rise to the peak in 1 us, fall back and dip, then recover
            if {$since < 1e-6} {
                set vout [expr {2.5 + $height * $since / 1e-6}]
            } elseif {$since < 11e-6} {
                set vout [expr {2.5 + $height - ($height + $depth) * ($since - 1e-6) / 10e-6}]
            } else {
                set vout [expr {2.5 - $depth * exp(-($since - 11e-6) / $tau)}]
            }
        }
        dict lappend columns time $time
        dict lappend columns vout $vout
        dict lappend columns load $load
        dict lappend columns out [expr {$vout - 0.5}]
        dict lappend columns lag [expr {$vout - 0.6}]
        dict lappend columns gate 3.0
        dict lappend columns sink [sink_current $time $pulses]
    }
    return $columns
}

# replace VOUT from 20 us with a piecewise-linear list of {time value} points
proc with_vout {columns points} {
    set values {}
    foreach time [dict get $columns time] vout [dict get $columns vout] {
        if {$time > 20e-6} {
            set vout [lindex $points end 1]
            for {set index 1} {$index < [llength $points]} {incr index} {
                lassign [lindex $points [expr {$index - 1}]] t0 v0
                lassign [lindex $points $index] t1 v1
                if {$time <= $t1} {
                    set vout [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
                    break
                }
            }
        }
        lappend values $vout
    }
    dict set columns vout $values
    return $columns
}

harness::check "peak, dip and time to 1% of a known release" {
    set result [release::figures [release_wave 0.1 0.05 5e-6]]
    harness::near [dict get $result vout_peak_v] 2.6 1e-4 "peak"
    harness::near [dict get $result vout_dip_v] 2.45 1e-4 "dip"
    # 1% of 2.5 V is 25 mV: the dip of 50 mV halves after tau ln 2
    set expected [expr {11.0 + 5.0 * log(2.0) - 0.01}]
    harness::near [dict get $result t_settle_us] $expected 0.05 "time to 1%"
    harness::near [dict get $result vout_final_v] 2.5 1e-6 "final output"
    harness::near [dict get $result vout_before_v] 2.5 1e-5 "output before"
    harness::near [dict get $result out_peak_v] 2.1 1e-4 "OUT peak"
    harness::near [dict get $result lag_peak_v] 2.0 1e-4 "lag peak"
}

harness::check "twice the recovery time constant doubles its part of the settling" {
    set result [release::figures [release_wave 0.1 0.05 10e-6]]
    harness::near [dict get $result t_settle_us] [expr {11.0 + 10.0 * log(2.0) - 0.01}] 0.05 "time to 1%"
}

harness::check "a release that stays inside the band settles at once" {
    set result [release::figures [release_wave 0.01 0.01 5e-6]]
    harness::near [dict get $result t_settle_us] 0.0 0.011 "time to 1%"
}

harness::check "the release is found on a 100 ns edge and on partial releases" {
    set result [release::figures [release_wave 0.1 0.05 5e-6 edge 100e-9]]
    harness::near [dict get $result vout_peak_v] 2.6 1e-4 "peak"
    # to 5 mA over 1 us the load passes 1% of its fall at 20.01 us, 10 ns into the rise
    set result [release::figures [release_wave 0.1 0.05 5e-6 light 5.0]]
    harness::near [dict get $result t_settle_us] [expr {11.0 + 5.0 * log(2.0) - 0.01}] 0.05 "time to 1%, to 5 mA"
    # to 1 mA on a 100 ns edge, with the release moved 0.5 us later
    set columns [release_wave 0.1 0.05 5e-6 light 1.0 edge 100e-9]
    set times [dict get $columns time]
    dict set columns load [lmap time $times {expr {10.0 - 9.0 * min(1.0, max(0.0, ($time - 20.5e-6) / 100e-9))}}]
    set result [release::figures $columns]
    harness::near [dict get $result t_settle_us] [expr {11.0 + 5.0 * log(2.0) - 0.501}] 0.05 "time to 1%, to 1 mA"
}

harness::check "the dip is the lowest output after the highest peak, in either order" {
    # a first peak of 2.58 V, a dip to 2.46 V, a second peak of 2.62 V and a dip to 2.48 V
    set columns [with_vout [release_wave 0.1 0.05 5e-6] {
        {20e-6 2.5} {21e-6 2.58} {23e-6 2.46} {25e-6 2.62} {27e-6 2.48} {35e-6 2.5}}]
    set result [release::figures $columns]
    harness::near [dict get $result vout_peak_v] 2.62 1e-4 "peak, higher second"
    harness::near [dict get $result vout_dip_v] 2.48 1e-4 "dip after the higher second peak"
    # the same with the higher peak first
    set columns [with_vout [release_wave 0.1 0.05 5e-6] {
        {20e-6 2.5} {21e-6 2.62} {23e-6 2.48} {25e-6 2.58} {27e-6 2.46} {35e-6 2.5}}]
    set result [release::figures $columns]
    harness::near [dict get $result vout_peak_v] 2.62 1e-4 "peak, higher first"
    harness::near [dict get $result vout_dip_v] 2.46 1e-4 "dip after the higher first peak"
}

harness::check "a rising load is not a release" {
    set columns [release_wave 0.1 0.05 5e-6]
    dict set columns load [lreverse [dict get $columns load]]
    harness::fails [list release::figures $columns] "*does not fall*"
}

harness::check "a light load shorter than 50 us fails" {
    harness::fails [list release::figures [release_wave 0.1 0.05 5e-6 end 69e-6]] "*at least 50 us*"
    set result [release::figures [release_wave 0.1 0.05 5e-6 end 71e-6]]
    harness::near [dict get $result vout_peak_v] 2.6 1e-4 "peak with 51 us of light load"
}

harness::check "sink pulses count the rises through 5 mA after the release" {
    set result [release::figures [release_wave 0.1 0.05 5e-6]]
    harness::near [dict get $result sink_pulses] 1 0 "one pulse"
    set pulses {{20.3e-6 0.5e-6 12e-3} {21.5e-6 0.5e-6 8e-3} {23e-6 0.5e-6 6e-3} {25e-6 0.5e-6 4.9e-3}}
    set result [release::figures [release_wave 0.1 0.05 5e-6 pulses $pulses]]
    harness::near [dict get $result sink_pulses] 3 0 "three pulses above 5 mA and one below"
    harness::near [dict get $result sink_peak_ma] 12.0 1e-6 "sink peak"
    set result [release::figures [release_wave 0.1 0.05 5e-6 pulses {{20.3e-6 30e-6 5.1e-3}}]]
    harness::near [dict get $result sink_pulses] 1 0 "one long pulse just above 5 mA"
}

harness::check "sink pulses before the release and a sink that stays off do not count" {
    set pulses {{5e-6 1e-6 20e-3} {12e-6 1e-6 20e-3} {22e-6 1e-6 8e-3}}
    set result [release::figures [release_wave 0.1 0.05 5e-6 pulses $pulses]]
    harness::near [dict get $result sink_pulses] 1 0 "pulses after the release"
    set result [release::figures [release_wave 0.1 0.05 5e-6 pulses {}]]
    harness::near [dict get $result sink_pulses] 0 0 "no pulse"
    harness::near [dict get $result sink_peak_ma] 0.0 1e-9 "no sink current"
}

harness::check "a pulse counts once, on its rising edge" {
    # a sink that starts the release at 8 mA and falls through 5 mA adds no pulse
    set columns [release_wave 0.1 0.05 5e-6 pulses {{10e-6 10.5e-6 8e-3} {24e-6 1e-6 6e-3}}]
    set result [release::figures $columns]
    harness::near [dict get $result sink_pulses] 1 0 "falling edge ignored"
    harness::near [release::pulses {0 1 2 3 4 5} {0 6e-3 6e-3 0 6e-3 0} 5e-3 0.5] 2 0 "two rises"
    harness::near [release::pulses {0 1 2 3 4 5} {6e-3 0 6e-3 0 0 0} 5e-3 0.5] 1 0 "rise after the start only"
}

harness::check "the sink peak is the larger pulse, in either order" {
    set result [release::figures [release_wave 0.1 0.05 5e-6 pulses {{20.3e-6 1e-6 9e-3} {23e-6 1e-6 18e-3}}]]
    harness::near [dict get $result sink_peak_ma] 18.0 1e-6 "larger second"
    set result [release::figures [release_wave 0.1 0.05 5e-6 pulses {{20.3e-6 1e-6 18e-3} {23e-6 1e-6 9e-3}}]]
    harness::near [dict get $result sink_peak_ma] 18.0 1e-6 "larger first"
    harness::near [dict get $result sink_pulses] 2 0 "pulses"
}

harness::check "a missing or garbled release table fails" {
    harness::fails {transient::read_table /nonexistent/release.txt $release::names} "*missing*"
    set path [harness::table {{0 2.5 0 10 0 2.0 0 1.9 0 3.0 0 0} {1e-8 nan 1e-8 10 1e-8 2.0 1e-8 1.9 1e-8 3.0 1e-8 0}}]
    harness::fails [list transient::read_table $path $release::names] "*not a finite number*"
    file delete $path
    set path [harness::table {{0 2.5 0 10 0 2.0 0 1.9 0 3.0} {1e-8 2.5 1e-8 10 1e-8 2.0 1e-8 1.9 1e-8 3.0}}]
    harness::fails [list transient::read_table $path $release::names] "*fields, not 12*"
    file delete $path
}

set release_post [file normalize [file join [file dirname [info script]] .. benches release_post.tcl]]

harness::check "the release post script prints the pulses and fails without its table" {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        "kilvane_release_[pid]_[incr ::harness::serial]"]
    file mkdir $folder
    set columns [release_wave 0.1 0.05 5e-6 pulses {{20.3e-6 0.5e-6 12e-3} {21.5e-6 0.5e-6 8e-3}}]
    set channel [open [file join $folder release.txt] w]
    set times [dict get $columns time]
    for {set index 0} {$index < [llength $times]} {incr index} {
        set fields {}
        foreach name $release::names {
            lappend fields [lindex $times $index] [lindex [dict get $columns $name] $index]
        }
        puts $channel [join $fields " "]
    }
    close $channel
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    set failed [catch {exec tclsh $release_post 2>@1} text]
    set channel [open [file join $folder release.txt] a]
    puts $channel "1.3e-4 2.5 1.3e-4 0.01 1.3e-4 2.0 1.3e-4 1.9 1.3e-4 3.0 1.3e-4"
    close $channel
    set garbled [catch {exec tclsh $release_post 2>@1} garbled_text]
    file delete [file join $folder release.txt]
    set missing [catch {exec tclsh $release_post 2>@1} missing_text]
    if {$saved eq ""} { unset ::env(SIGNOFF_DIR) } else { set ::env(SIGNOFF_DIR) $saved }
    file delete -force $folder

    if {$failed} { error "the post script failed: $text" }
    if {![regexp -line {^sink_pulses = (\S+)$} $text -> pulses]} {
        error "no sink_pulses line in: $text"
    }
    harness::near $pulses 2 0 "printed pulses"
    if {![regexp -line {^vout_dip_v = (\S+)$} $text -> dip]} {
        error "no vout_dip_v line in: $text"
    }
    harness::near $dip 2.45 1e-4 "printed dip"
    if {!$garbled} { error "the post script passed with a short last row" }
    if {!$missing} { error "the post script passed without its table" }
    foreach output [list $garbled_text $missing_text] {
        if {[string match "*sink_pulses =*" $output]} { error "figures were printed from a bad table" }
    }
}
