# Supply rejection figures
source [file join [file dirname [info script]] post.tcl]

namespace eval rejection {}

# rejection in dB at one frequency from rows of frequency, real and imaginary
# ripple at VOUT per volt at VIN, interpolated in dB over log frequency
proc rejection::at {rows frequency} {
    set previous {}
    foreach row $rows {
        lassign $row f real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude <= 0.0} {
            error "the ripple at [format %g $f] Hz is zero"
        }
        set level [expr {20.0 * log10($magnitude)}]
        if {$previous ne ""} {
            lassign $previous f1 level1
            if {$f <= $f1} {
                error "frequencies do not rise at [format %g $f] Hz"
            }
            if {$frequency >= $f1 && $frequency <= $f} {
                set share [expr {log($frequency / $f1) / log($f / $f1)}]
                return [expr {-($level1 + $share * ($level - $level1))}]
            }
        } elseif {$f == $frequency} {
            return [expr {-$level}]
        }
        set previous [list $f $level]
    }
    error "the table does not reach [format %g $frequency] Hz"
}

# rejection at 10 kHz, 100 kHz and 1 MHz
proc rejection::figures {rows} {
    return [dict create \
        psrr_db [rejection::at $rows 100e3] \
        psrr_10k_db [rejection::at $rows 10e3] \
        psrr_1meg_db [rejection::at $rows 1e6]]
}
