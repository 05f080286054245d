# Datasheet curve tests
source [file join [file dirname [info script]] .. lib curves.tcl]
source [file join [file dirname [info script]] .. lib loopgain.tcl]

harness::check "a ripple of 0.01 is 40 dB of rejection, at any phase" {
    set points [curves::rejection {{1e3 0.01 0} {1e4 0 -0.01} {1e5 -0.006 0.008}}]
    foreach point $points {
        harness::near [lindex $point 1] 40.0 1e-9 "rejection at [lindex $point 0] Hz"
    }
    harness::near [lindex $points 2 0] 1e5 0 "frequency"
}

harness::check "twice the ripple is 6 dB less rejection" {
    set points [curves::rejection {{1e3 0.01 0} {1e4 0.02 0}}]
    harness::near [expr {[lindex $points 0 1] - [lindex $points 1 1]}] [expr {20.0 * log10(2.0)}] 1e-9 "difference"
}

harness::check "a zero ripple fails" {
    harness::fails {curves::rejection {{1e3 0.01 0} {1e4 0 0}}} "*zero*"
}

harness::check "a loop gain of 100 is 40 dB at its own phase" {
    set rows [curves::bode [loopgain::points {{10 100 0} {100 0 -100} {1000 -1 0}}]]
    harness::near [lindex $rows 0 1] 40.0 1e-9 "gain at 10 Hz"
    harness::near [lindex $rows 1 2] -90.0 1e-9 "phase at 100 Hz"
    harness::near [lindex $rows 2 1] 0.0 1e-9 "gain at 1 kHz"
    harness::near [lindex $rows 2 2] -180.0 1e-9 "phase at 1 kHz, unwrapped"
}

harness::check "the phase keeps falling through -180 degrees" {
    set pi [expr {acos(-1)}]
    set rows {}
    foreach frequency {10 20 40} degrees {-170 -185 -200} {
        set radians [expr {$degrees * $pi / 180.0}]
        lappend rows [list $frequency [expr {cos($radians)}] [expr {sin($radians)}]]
    }
    set bode [curves::bode [loopgain::points $rows]]
    harness::near [lindex $bode 2 2] -200.0 1e-6 "phase at 40 Hz"
}

harness::check "the margin reads off the plotted phase at the crossover" {
    set rows {}
    for {set index 0} {$index <= 400} {incr index} {
        set frequency [expr {10.0 ** (1.0 + $index / 50.0)}]
        set x1 [expr {$frequency / 1e3}]
        set x2 [expr {$frequency / 1e6}]
        set re [expr {1.0 - $x1 * $x2}]
        set im [expr {-($x1 + $x2)}]
        set norm [expr {$re * $re + $im * $im}]
        lappend rows [list $frequency [expr {1000.0 * $re / $norm}] [expr {1000.0 * $im / $norm}]]
    }
    set margins [loopgain::margins $rows]
    set previous {}
    set crossings 0
    foreach row [curves::bode [loopgain::points $rows]] {
        if {$previous ne "" && [lindex $previous 1] >= 0.0 && [lindex $row 1] < 0.0} {
            harness::near [expr {180.0 + [lindex $row 2]}] [dict get $margins pm_deg] 1.0 "margin from the curve"
            incr crossings
        }
        set previous $row
    }
    harness::near $crossings 1 0 "crossings"
}

harness::check "the run folder of a missing corner fails and names those found" {
    set out [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] kilvane_curves_[pid]]
    file mkdir [file join $out spec psrr tt]
    if {[curves::run_folder $out psrr tt] ne [file join $out spec psrr tt]} {
        error "folder is [curves::run_folder $out psrr tt]"
    }
    harness::fails [list curves::run_folder $out psrr ff_hot] "*no run ff_hot*found: tt*"
    file delete -force $out
}

harness::check "a run without the extracted trim DAC fails" {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] kilvane_cells_[pid]]
    file mkdir $folder
    harness::fails [list curves::extracted $folder] "*missing*"
    set channel [open [file join $folder cells.spice] w]
    puts $channel "* ota, extracted by Magic\n.subckt ota A B\n.ends\n* trim_dac\n.subckt trim_dac A B\n.ends"
    close $channel
    harness::fails [list curves::extracted $folder] "*trim_dac as extracted*"
    set channel [open [file join $folder cells.spice] w]
    puts $channel "* ota, extracted by Magic\n* trim_dac, extracted by Magic"
    close $channel
    curves::extracted $folder
    file delete -force $folder
}

harness::check "a PNG header gives width then height, and other files fail" {
    set path [harness::table {}]
    set channel [open $path wb]
    puts -nonewline $channel "\x89PNG\r\n\x1a\n[binary format I 13]IHDR[binary format II 900 500]"
    close $channel
    lassign [curves::png_size $path] width height
    harness::near $width 900 0 "width"
    harness::near $height 500 0 "height"
    set channel [open $path wb]
    puts -nonewline $channel "GIF89a, not a PNG at all"
    close $channel
    harness::fails [list curves::png_size $path] "*not a PNG*"
    file delete $path
    harness::fails [list curves::png_size $path] "*missing*"
}

harness::check "the supply and temperature come from the run's deck" {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] kilvane_deck_[pid]]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "Kilvane supply rejection\n.temp -40\n.param vdd=2.9\n.param vlogic=1.08"
    close $channel
    set conditions [curves::conditions $folder]
    harness::near [dict get $conditions vdd] 2.9 0 "vdd"
    harness::near [dict get $conditions temp] -40 0 "temperature"
    set channel [open [file join $folder run.sp] w]
    puts $channel "Kilvane supply rejection\n.param vdd=2.9"
    close $channel
    harness::fails [list curves::conditions $folder] "*no temperature*"
    file delete -force $folder
}

harness::check "frequencies read in Hz, kHz and MHz" {
    foreach {frequency text} {82764 "82.8 kHz" 1.5948e6 "1.59 MHz" 500 "500 Hz" 1e5 "100 kHz" 2.5 "2.50 Hz"} {
        if {[curves::hertz $frequency] ne $text} {
            error "$frequency Hz reads [curves::hertz $frequency], not $text"
        }
    }
}
