# Model record figure tests
source [file join [file dirname [info script]] .. lib records.tcl]
source [file join [file dirname [info script]] .. lib loopgain.tcl]

# codes 0 to 31 at step, with the steps into the codes of changes replaced
proc ramp {step changes} {
    set values {0.0}
    for {set code 1} {$code < 32} {incr code} {
        set size [expr {[dict exists $changes $code] ? [dict get $changes $code] : $step}]
        lappend values [expr {[lindex $values end] + $size}]
    }
    return $values
}

harness::check "an even ramp has its step and no DNL" {
    set result [records::steps [ramp 2.5 {}]]
    harness::near [dict get $result step] 2.5 1e-12 "step"
    harness::near [dict get $result dnl_lsb] 0.0 1e-12 "DNL"
}

harness::check "a falling ramp keeps the sign of its step" {
    set values {}
    foreach value [ramp 2.5 {16 5.0}] { lappend values [expr {-$value}] }
    set result [records::steps $values]
    harness::near [dict get $result step] [expr {-80.0 / 31.0}] 1e-12 "step"
    harness::near [dict get $result dnl_lsb] [expr {5.0 / (80.0 / 31.0) - 1.0}] 1e-12 "DNL"
    if {[dict get $result dnl_code] != 16} { error "worst step is at code [dict get $result dnl_code], not 16" }
}

harness::check "the larger DNL is picked in either order" {
    set mean [expr {61.4 / 31.0}]
    foreach {changes code} {{5 3.0 20 0.4} 20 {5 0.4 20 3.0} 5} {
        set result [records::steps [ramp 2.0 $changes]]
        harness::near [dict get $result step] $mean 1e-12 "step"
        harness::near [dict get $result dnl_lsb] [expr {0.4 / $mean - 1.0}] 1e-12 "DNL"
        if {[dict get $result dnl_code] != $code} { error "worst step is at code [dict get $result dnl_code], not $code" }
    }
    set mean [expr {63.5 / 31.0}]
    foreach {changes code} {{7 4.0 9 1.5} 7 {7 1.5 9 4.0} 9} {
        set result [records::steps [ramp 2.0 $changes]]
        harness::near [dict get $result dnl_lsb] [expr {4.0 / $mean - 1.0}] 1e-12 "DNL"
        if {[dict get $result dnl_code] != $code} { error "worst step is at code [dict get $result dnl_code], not $code" }
    }
}

harness::check "a flat, short or garbled transfer fails" {
    harness::fails {records::steps {1.0 1.0 1.0}} "*does not move*"
    harness::fails {records::steps {1.0 2.0}} "*three codes*"
    harness::fails {records::steps {1.0 nan 3.0}} "*not a finite number*"
}

harness::check "slope between the end points in either order" {
    set points {{2.9 6.16} {3.3 6.32} {3.6 6.44}}
    harness::near [records::slope $points] 0.4 1e-12 "slope"
    harness::near [records::slope [lreverse $points]] 0.4 1e-12 "slope of reversed points"
    harness::near [records::slope {{0.01 2.5} {10.0 2.48}}] [expr {-0.02 / 9.99}] 1e-15 "falling slope"
}

harness::check "a slope without two distinct numbers fails" {
    harness::fails {records::slope {{1.0 2.0}}} "*two points*"
    harness::fails {records::slope {{1.0 2.0} {1.0 3.0}}} "*all lie at*"
    harness::fails {records::slope {{1.0 2.0} {2.0 x}}} "*not a finite number*"
}

# loop a (1 + jf/p1)(1 + jf/p2) driving a 1 pF load from 100 kOhm, seen through
# both injections, and the loop gain with the loading, a Zl / (Zs + Zl)
proc loaded_loop {a0 p1 p2} {
    set pi [expr {acos(-1)}]
    set source {100e3 0.0}
    set voltage {}
    set current {}
    set exact {}
    for {set index 0} {$index <= 600} {incr index} {
        set frequency [expr {10.0 ** (1.0 + $index / 100.0)}]
        set a [records::divide [list $a0 0.0] [records::multiply \
            [list 1.0 [expr {$frequency / $p1}]] [list 1.0 [expr {$frequency / $p2}]]]]
        set load [list 0.0 [expr {-1.0 / (2.0 * $pi * $frequency * 1e-12)}]]
        set ratio [records::divide $source $load]
        set tv [list [expr {[lindex $a 0] + [lindex $ratio 0]}] [expr {[lindex $a 1] + [lindex $ratio 1]}]]
        set share [records::divide $ratio [list [expr {1.0 + [lindex $a 0]}] [lindex $a 1]]]
        set branch [records::divide {1.0 0.0} [list [expr {1.0 + [lindex $share 0]}] [lindex $share 1]]]
        set t [records::divide [records::multiply $a $load] \
            [list [expr {[lindex $source 0] + [lindex $load 0]}] [expr {[lindex $source 1] + [lindex $load 1]}]]]
        lappend voltage [list $frequency {*}$tv]
        lappend current [list $frequency {*}$branch]
        lappend exact [list $frequency {*}$t]
    }
    return [list $voltage $current $exact]
}

harness::check "double injection gives the loaded loop gain" {
    lassign [loaded_loop 1000.0 1e3 1e6] voltage current exact
    set rows [records::double_injection $voltage $current]
    foreach row $rows expected $exact {
        lassign $row frequency real imaginary
        lassign $expected - wanted_real wanted_imaginary
        set error [expr {hypot($real - $wanted_real, $imaginary - $wanted_imaginary)}]
        if {$error > 1e-9 * hypot($wanted_real, $wanted_imaginary)} {
            error "loop gain at [format %g $frequency] Hz is $real + j$imaginary, not $wanted_real + j$wanted_imaginary"
        }
    }
    set combined [dict get [loopgain::margins $rows] pm_deg]
    set voltage_only [dict get [loopgain::margins $voltage] pm_deg]
    harness::near $combined [dict get [loopgain::margins $exact] pm_deg] 1e-6 "phase margin"
    if {abs($combined - $voltage_only) < 5.0} {
        error "the loading moves the margin by only [expr {$combined - $voltage_only}] degrees"
    }
}

harness::check "mismatched or short injection rows fail" {
    lassign [loaded_loop 1000.0 1e3 1e6] voltage current
    harness::fails {records::double_injection $voltage [lrange $current 1 end]} "*frequencies*"
    harness::fails {records::double_injection [lrange $voltage 1 end] [lrange $current 0 end-1]} "*differ in frequency*"
    harness::fails {records::double_injection {{10 1 0}} {{10 1}}} "*not frequency, real and imaginary*"
}

harness::check "printed values are read by name" {
    set path [harness::table {{v(vout0) = 2.5012345678e+00} {v(vout1) = 2.4987654321e+00}}]
    set values [records::read_printed $path]
    harness::near [lindex [records::pick $values {v(vout1)}] 0] 2.4987654321 1e-12 "v(vout1)"
    harness::fails {records::pick $values {v(vout2)}} "*no value of v(vout2)*"
    file delete $path
}

harness::check "missing or garbled printed values fail" {
    harness::fails {records::read_printed /nonexistent/values.txt} "*missing*"
    set path [harness::table {{v(vout0) = 2.5} {v(vout1) 2.4}}]
    harness::fails {records::read_printed $path} "*not 'name = value'*"
    file delete $path
    set path [harness::table {{v(vout0) = nan}}]
    harness::fails {records::read_printed $path} "*not a finite number*"
    file delete $path
    set path [harness::table {{v(vout0) = 2.5} {v(vout0) = 2.4}}]
    harness::fails {records::read_printed $path} "*second time*"
    file delete $path
    set path [harness::table {}]
    harness::fails {records::read_printed $path} "*holds no values*"
    file delete $path
}
