# Re-enable figure tests
source [file join [file dirname [info script]] .. lib reenable.tcl]

# re-enable at 1 us, release at 14 us, VOUT falling to release and settling to final
proc reenable_run {final {end 75e-6}} {
    set columns [dict create]
    foreach name [concat time $reenable::names] { dict set columns $name {} }
    for {set index 0} {$index <= int($end / 10e-9)} {incr index} {
        set time [expr {$index * 10e-9}]
        set run [expr {$time >= 14e-6 ? 1.2 : 0.0}]
        if {$time < 14e-6} {
            set vout [expr {2.5 - 0.15e6 * $time}]
        } else {
            set vout [expr {$final + (0.4 - $final) * exp(-($time - 14e-6) / 3e-6)}]
        }
        dict lappend columns time $time
        dict lappend columns vout $vout
        dict lappend columns run $run
        dict lappend columns ibias 2e-6
        # code 01101 = 13
        foreach name {code4 code3 code2 code1 code0} level {0 1.2 1.2 0 1.2} {
            dict lappend columns $name $level
        }
    }
    return $columns
}

harness::check "the error is the final output against 2.5 V, above and below" {
    set result [reenable::figures [reenable_run 2.503] 1.2]
    harness::near [dict get $result vout_error_mv] 3.0 1e-3 "error above"
    harness::near [dict get $result vout_final_v] 2.503 1e-6 "final output"
    set result [reenable::figures [reenable_run 2.494] 1.2]
    harness::near [dict get $result vout_error_mv] 6.0 1e-3 "error below"
    harness::near [dict get $result vout_final_v] 2.494 1e-6 "final output below"
}

harness::check "release time, output at release, code and bias current" {
    set result [reenable::figures [reenable_run 2.5] 1.2]
    harness::near [dict get $result release_us] 14.0 0.011 "release"
    harness::near [dict get $result vout_release_v] 0.4 0.01 "output at release"
    harness::near [dict get $result code] 13 0 "code"
    harness::near [dict get $result ibias_ua] 2.0 1e-9 "bias current"
}

harness::check "a read less than 50 us after release fails" {
    harness::fails {reenable::figures [reenable_run 2.5 60e-6] 1.2} "*50 us*"
}

harness::check "a run that never releases fails" {
    set columns [reenable_run 2.5]
    dict set columns run [lrepeat [llength [dict get $columns time]] 0.0]
    harness::fails [list reenable::figures $columns 1.2] "*no rise*"
}

harness::check "a garbled or missing waveform table fails" {
    harness::fails [list transient::read_table [harness::table {{0 2.5 0 1.2} {1e-9 2.5 1e-9}}] {vout run}] "*fields*"
    harness::fails {transient::read_table /nonexistent/reenable.txt {vout run}} "*missing*"
}
