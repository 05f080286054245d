# Datasheet curve steps
source [file join [file dirname [info script]] post.tcl]

namespace eval curves {}

# frequency and rejection in dB, -20 log10 of the ripple, of each row
proc curves::rejection {rows} {
    set points {}
    foreach row $rows {
        lassign $row frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude <= 0.0} {
            error "the ripple at [format %g $frequency] Hz is zero"
        }
        lappend points [list $frequency [expr {-20.0 * log10($magnitude)}]]
    }
    return $points
}

# frequency, gain in dB and phase in degrees from loopgain::points
proc curves::bode {points} {
    set rows {}
    foreach point $points {
        lassign $point frequency magnitude phase
        if {$magnitude <= 0.0} {
            error "the loop gain at [format %g $frequency] Hz is zero"
        }
        lappend rows [list $frequency [expr {20.0 * log10($magnitude)}] $phase]
    }
    return $rows
}

# the run folder of one bench at one corner and setting, under a signoff sim --out
proc curves::run_folder {out bench name} {
    set folder [file join $out spec $bench $name]
    if {![file isdirectory $folder]} {
        set found [lsort [glob -nocomplain -tails -directory [file join $out spec $bench] *]]
        error "no run $name of $bench under $out (found: [join $found {, }])"
    }
    return $folder
}

# fail unless the run simulated the OTA and the trim DAC from their layouts
proc curves::extracted {folder} {
    set path [file join $folder cells.spice]
    if {![file readable $path]} {
        error "cell netlist $path is missing"
    }
    set text [post::read_file $path]
    foreach cell {ota trim_dac} {
        if {![regexp -line "^\\* $cell, extracted" $text]} {
            error "$path does not hold $cell as extracted"
        }
    }
}

# width and height of a PNG from its header
proc curves::png_size {path} {
    if {![file readable $path]} {
        error "image $path is missing"
    }
    set channel [open $path rb]
    set header [read $channel 24]
    close $channel
    if {[string length $header] < 24 || [string range $header 0 7] ne "\x89PNG\r\n\x1a\n"
            || [string range $header 12 15] ne "IHDR"} {
        error "$path is not a PNG"
    }
    binary scan [string range $header 16 23] II width height
    return [list $width $height]
}

# supply and temperature that a run's deck set
proc curves::conditions {folder} {
    set path [file join $folder run.sp]
    if {![file readable $path]} {
        error "deck $path is missing"
    }
    set text [post::read_file $path]
    if {![regexp -line {^\.temp\s+(\S+)} $text -> temp]} {
        error "$path sets no temperature"
    }
    if {![regexp -line {^\.param\s+vdd\s*=\s*(\S+)} $text -> vdd]} {
        error "$path sets no vdd"
    }
    return [dict create vdd $vdd temp $temp]
}

# a frequency in Hz, kHz or MHz to three figures
proc curves::hertz {frequency} {
    foreach {scale unit} {1e6 MHz 1e3 kHz 1.0 Hz} {
        if {$frequency >= $scale} { break }
    }
    set value [expr {$frequency / $scale}]
    set digits [expr {$value >= 100.0 ? 0 : ($value >= 10.0 ? 1 : 2)}]
    return "[format %.${digits}f $value] $unit"
}
