# Supply rejection figure tests
source [file join [file dirname [info script]] .. lib rejection.tcl]

# ripple of gain / (1 + j f / pole) at 20 points a decade from 100 Hz to 10 MHz
proc ripple {gain pole} {
    set rows {}
    for {set index 0} {$index <= 100} {incr index} {
        set frequency [expr {100.0 * pow(10.0, $index / 20.0)}]
        set ratio [expr {$frequency / $pole}]
        set denominator [expr {1.0 + $ratio * $ratio}]
        lappend rows [list $frequency [expr {$gain / $denominator}] [expr {-$gain * $ratio / $denominator}]]
    }
    return $rows
}

harness::check "rejection of a one-pole ripple at its pole" {
    set result [rejection::figures [ripple 0.01 100e3]]
    harness::near [dict get $result psrr_db] [expr {40.0 + 10.0 * log10(2.0)}] 1e-6 "rejection at 100 kHz"
    harness::near [dict get $result psrr_10k_db] [expr {40.0 + 10.0 * log10(1.01)}] 1e-6 "rejection at 10 kHz"
    harness::near [dict get $result psrr_1meg_db] [expr {40.0 + 10.0 * log10(101.0)}] 1e-6 "rejection at 1 MHz"
}

harness::check "twice the ripple is 6 dB less rejection" {
    set result [rejection::figures [ripple 0.02 100e3]]
    harness::near [dict get $result psrr_db] [expr {40.0 - 20.0 * log10(2.0) + 10.0 * log10(2.0)}] 1e-6 "rejection"
}

harness::check "rejection between points is interpolated over log frequency" {
    set rows {{1e4 0.01 0} {1e5 0.001 0}}
    harness::near [rejection::at $rows 31622.7766] 50.0 1e-4 "rejection half a decade up"
}

harness::check "a frequency outside the table fails" {
    harness::fails {rejection::at {{1e3 0.01 0} {5e4 0.01 0}} 1e5} "*does not reach*"
}

harness::check "zero ripple and falling frequencies fail" {
    harness::fails {rejection::at {{1e4 0 0} {1e6 0.01 0}} 1e5} "*zero*"
    harness::fails {rejection::at {{1e6 0.01 0} {1e4 0.01 0}} 1e5} "*do not rise*"
}

harness::check "a garbled or missing ripple table fails" {
    harness::fails [list post::read_rows [harness::table {{1e4 0.01 0} {1e5 0.01}}] 3] "*fields*"
    harness::fails [list post::read_rows [harness::table {{1e4 0.01 0} {1e5 nan 0}}] 3] "*finite*"
    harness::fails [list post::read_rows [harness::table {{1e4 0.01 0}}] 3] "*fewer than two*"
    harness::fails {post::read_rows /nonexistent/psrr.txt 3} "*missing*"
}
