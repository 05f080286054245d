# Start-up figure tests
source [file join [file dirname [info script]] .. lib startup.tcl]

# synthetic start-up: EN at 1 us, release and READY at 14 us, first-order rise with tau,
# light load to 60 us, heavy load to 115 us, 1 MHz clock from 0.5 us to clock_stop
proc synthetic {tau light_vout heavy_vout {bump 0.0} {edge 0.0} {clock_stop 40e-6}} {
    set columns [dict create]
    foreach name [concat time $startup::names] { dict set columns $name {} }
    for {set index 0} {$index <= 11500} {incr index} {
        set time [expr {$index * 10e-9}]
        set en [expr {$time >= 1e-6 ? 1.2 : 0.0}]
        set run [expr {$time >= 14e-6 ? 1.2 : 0.0}]
        if {$edge > 0.0} {
            set load [expr {0.01 + (10.0 - 0.01) * min(1.0, max(0.0, ($time - 60e-6) / $edge))}]
        } else {
            set load [expr {$time >= 60e-6 ? 10.0 : 0.01}]
        }
        if {$time < 14e-6} {
            set vout 0.0
        } elseif {$time < 60e-6} {
            set vout [expr {$light_vout * (1.0 - exp(-($time - 14e-6) / $tau))}]
            if {abs($time - 40e-6) < 0.5e-6} { set vout [expr {$vout + $bump}] }
        } else {
            set vout [expr {$heavy_vout + ($light_vout - $heavy_vout) * exp(-($time - 60e-6) / 2e-6)}]
        }
        set ivin [expr {($time >= 14e-6 && $time < 15e-6) ? 0.02 : 1e-5}]
        dict lappend columns time $time
        foreach name {vout en run load ivin} { dict lappend columns $name [set $name] }
        dict lappend columns gate 3.0
        dict lappend columns out 1.5
        # code 10110 = 22
        foreach name {code4 code3 code2 code1 code0} level {1.2 0 1.2 1.2 0} {
            dict lappend columns $name $level
        }
        dict lappend columns ready $run
        set phase [expr {fmod($time - 0.5e-6, 1e-6)}]
        dict lappend columns clk [expr {($time >= 0.5e-6 && $time < $clock_stop && $phase < 0.5e-6) ? 1.2 : 0.0}]
    }
    return $columns
}

harness::check "first-order start-up settles at tau ln(100) after release" {
    set result [startup::figures [synthetic 2.5e-6 2.503 2.493] 1.2]
    harness::near [dict get $result t_settle_us] [expr {13.0 + 2.5 * log(100.0)}] 0.1 "settling time"
    harness::near [dict get $result t_release_us] 13.0 0.01 "release time"
    harness::near [dict get $result code] 22 0 "code"
    harness::near [dict get $result pass_peak_ma] 20.0 1e-6 "pass current after release"
}

harness::check "twice the time constant doubles the settling after release" {
    set result [startup::figures [synthetic 5e-6 2.503 2.493] 1.2]
    harness::near [dict get $result t_settle_us] [expr {13.0 + 5.0 * log(100.0)}] 0.1 "settling time"
}

harness::check "the larger error counts, in either order" {
    set result [startup::figures [synthetic 3e-6 2.503 2.493] 1.2]
    harness::near [dict get $result error_light_mv] 3.0 0.01 "light-load error"
    harness::near [dict get $result error_heavy_mv] 7.0 0.01 "heavy-load error"
    harness::near [dict get $result vout_error_mv] 7.0 0.01 "output error"
    set result [startup::figures [synthetic 3e-6 2.507 2.497] 1.2]
    harness::near [dict get $result vout_error_mv] 7.0 0.01 "output error, light load worse"
    harness::near [dict get $result vout_final_v] 2.507 1e-4 "final output"
}

harness::check "an overshoot sets the peak" {
    set result [startup::figures [synthetic 3e-6 2.5 2.5 0.12] 1.2]
    harness::near [dict get $result vout_peak_v] 2.62 1e-3 "peak with a bump"
    set result [startup::figures [synthetic 3e-6 2.5 2.5] 1.2]
    harness::near [dict get $result vout_peak_v] 2.5 1e-3 "peak without a bump"
}

harness::check "a dip during the load's edge ends neither the settling nor the light-load read" {
    set result [startup::figures [synthetic 2.5e-6 2.503 2.3 0.0 1e-6] 1.2]
    harness::near [dict get $result t_settle_us] [expr {13.0 + 2.5 * log(100.0)}] 0.1 "settling time"
    harness::near [dict get $result error_light_mv] 3.0 0.01 "light-load error"
}

harness::check "an output that never enables fails" {
    set columns [synthetic 3e-6 2.5 2.5]
    dict set columns en [lrepeat [llength [dict get $columns time]] 0.0]
    harness::fails [list startup::figures $columns 1.2] "*no rise*"
}

harness::check "an output still outside the band at the step fails" {
    harness::fails [list startup::figures [synthetic 40e-6 2.5 2.5] 1.2] "*still outside*"
}

harness::check "a clock that stops after READY passes, one that stops before fails" {
    set result [startup::figures [synthetic 2.5e-6 2.503 2.493 0.0 0.0 15e-6] 1.2]
    harness::near [dict get $result ready] 1 0 "READY at the end"
    harness::fails [list startup::figures [synthetic 2.5e-6 2.503 2.493 0.0 0.0 13e-6] 1.2] \
        "*READY rises at 13.995 us, after the clock stops at 12.995 us*"
}

harness::check "the clock's last edge, not its first, is where it stops" {
    harness::fails [list startup::figures [synthetic 2.5e-6 2.503 2.493 0.0 0.0 10e-6] 1.2] \
        "*after the clock stops at 9.995 us*"
}

harness::check "a clock running to the end passes" {
    set result [startup::figures [synthetic 2.5e-6 2.503 2.493 0.0 0.0 1.0] 1.2]
    harness::near [dict get $result t_settle_us] [expr {13.0 + 2.5 * log(100.0)}] 0.1 "settling time"
}

harness::check "READY that never rises fails" {
    set columns [synthetic 3e-6 2.5 2.5]
    dict set columns ready [lrepeat [llength [dict get $columns time]] 0.0]
    harness::fails [list startup::figures $columns 1.2] "*READY never rises*"
}

harness::check "a clock that never toggles fails" {
    set columns [synthetic 3e-6 2.5 2.5]
    dict set columns clk [lrepeat [llength [dict get $columns time]] 1.2]
    harness::fails [list startup::figures $columns 1.2] "*never toggles*"
}

harness::check "a table with a missing column fails" {
    set path [harness::table {{0 1 0 2} {1e-9 1 1e-9 2}}]
    harness::fails [list transient::read_table $path $startup::names] "*fields*"
    file delete $path
}

harness::check "a missing table fails" {
    harness::fails {transient::read_table /nonexistent/startup.txt $startup::names} "*missing*"
}
