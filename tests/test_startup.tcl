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
        dict lappend columns sink 1e-9
    }
    return $columns
}

# replace VOUT after the 60 us step by the heavy-load level less a dip of depth that
# decays with tau
proc step_response {columns heavy_vout depth tau} {
    set vout {}
    foreach time [dict get $columns time] value [dict get $columns vout] {
        if {$time >= 60e-6} {
            set value [expr {$heavy_vout - $depth * exp(-($time - 60e-6) / $tau)}]
        }
        lappend vout $value
    }
    dict set columns vout $vout
    return $columns
}

# raise VOUT by height from start, for width
proc raise_vout {columns start width height} {
    set vout {}
    foreach time [dict get $columns time] value [dict get $columns vout] {
        if {$time >= $start && $time < $start + $width} {
            set value [expr {$value + $height}]
        }
        lappend vout $value
    }
    dict set columns vout $vout
    return $columns
}

# replace the sink's current by triangular pulses, each a list of start, width and peak in A
proc sink_pulses {columns pulses} {
    set sink {}
    foreach time [dict get $columns time] {
        set current 1e-9
        foreach pulse $pulses {
            lassign $pulse start width peak
            set share [expr {1.0 - abs($time - $start - 0.5 * $width) / (0.5 * $width)}]
            if {$share > 0.0} { set current [expr {$current + $peak * $share}] }
        }
        lappend sink $current
    }
    dict set columns sink $sink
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

harness::check "the step settles within 10 mV at tau ln(depth / 10 mV)" {
    set columns [step_response [synthetic 2.5e-6 2.503 2.493] 2.493 0.08 3e-6]
    set result [startup::figures $columns 1.2]
    harness::near [dict get $result t_step_10mv_us] [expr {3.0 * log(8.0) + 0.01}] 0.02 "step settling"
    harness::near [dict get $result vout_heavy_v] 2.493 1e-5 "heavy-load level"
}

harness::check "twice the recovery time constant doubles the step settling" {
    set columns [step_response [synthetic 2.5e-6 2.503 2.493] 2.493 0.08 6e-6]
    set result [startup::figures $columns 1.2]
    harness::near [dict get $result t_step_10mv_us] [expr {6.0 * log(8.0) + 0.01}] 0.02 "step settling"
}

harness::check "the band is taken about the heavy-load level, not the light-load one" {
    # 30 mV below 2.493 V is 10 mV away after tau ln 3; about 2.503 V it would be tau ln 4
    set columns [step_response [synthetic 2.5e-6 2.503 2.493] 2.493 0.03 5e-6]
    set result [startup::figures $columns 1.2]
    harness::near [dict get $result t_step_10mv_us] [expr {5.0 * log(3.0) + 0.01}] 0.02 "step settling"
}

harness::check "a late excursion sets the step settling, not the first entry into the band" {
    # The dip is inside 10 mV after 3 ln 8 = 6.2 us, and a 20 mV rise from 68 to 69 us
    # leaves it again until 9 us after the step.
    set columns [step_response [synthetic 2.5e-6 2.503 2.493] 2.493 0.08 3e-6]
    set result [startup::figures [raise_vout $columns 68e-6 1e-6 0.02] 1.2]
    harness::near [dict get $result t_step_10mv_us] 9.0 0.02 "step settling"
}

harness::check "a step that stays inside 10 mV settles at once" {
    set result [startup::figures [synthetic 2.5e-6 2.503 2.497] 1.2]
    harness::near [dict get $result t_step_10mv_us] 0.0 1e-6 "step settling"
}

harness::check "an output still more than 10 mV off at the end fails" {
    set columns [step_response [synthetic 2.5e-6 2.503 2.493] 2.493 0.08 3e-6]
    harness::fails [list startup::figures [raise_vout $columns 114.5e-6 1e-6 0.03] 1.2] "*still outside*"
}

# one load from time zero: VOUT rises after release with tau to final and holds it
proc single_load {columns tau final} {
    set load {}
    foreach time [dict get $columns time] {
        # the simulator's rounding of a constant
        lappend load [expr {int($time * 1e8) % 2 ? 0.0099999999999 : 0.01}]
    }
    dict set columns load $load
    set vout {}
    foreach time [dict get $columns time] {
        lappend vout [expr {$time < 14e-6 ? 0.0 : $final * (1.0 - exp(-($time - 14e-6) / $tau))}]
    }
    dict set columns vout $vout
    return $columns
}

harness::check "a start-up alone settles at tau ln(100) after release, read to the end" {
    set result [startup::figures [single_load [synthetic 3e-6 2.5 2.5] 6e-6 2.4994] 1.2]
    harness::near [dict get $result t_settle_us] [expr {13.0 + 6.0 * log(100.0)}] 0.1 "settling time"
    harness::near [dict get $result vout_final_v] 2.4994 1e-4 "final output"
    harness::near [dict get $result vout_error_mv] 0.6 0.05 "output error"
    harness::near [dict get $result vout_peak_v] 2.4994 1e-4 "peak"
    if {[dict exists $result t_step_10mv_us] || [dict exists $result vout_step_5us_v]} {
        error "a start-up alone gave step figures"
    }
}

harness::check "a start-up alone that settles late reads a later time, past the old step" {
    # With tau 12 us VOUT enters 1% of its read level 55 us after release, beyond 60 us
    # from time zero; it is still 0.55 mV short of 2.5 V at the end, so the band is
    # taken about the level read there.
    set result [startup::figures [single_load [synthetic 3e-6 2.5 2.5] 12e-6 2.5] 1.2]
    set final [dict get $result vout_final_v]
    set expected [expr {13.0 + 12.0 * log(2.5 / (2.5 - 0.99 * $final))}]
    harness::near [dict get $result t_settle_us] $expected 0.02 "settling time"
    harness::near $expected 67.97 0.05 "expected settling time"
}

harness::check "a start-up alone shorter than 52 us after enable fails" {
    set columns [single_load [synthetic 3e-6 2.5 2.5] 3e-6 2.5]
    foreach name [dict keys $columns] {
        dict set columns $name [lrange [dict get $columns $name] 0 5000]
    }
    harness::fails [list startup::figures $columns 1.2] "*at least 52 us*"
}

harness::check "sink pulses through 5 mA are counted over the whole run, and the peak read" {
    # 12 mA during calibration, 6 mA after the soft start, 4 mA (not counted), then
    # 8 mA and 9 mA after the load step
    set columns [sink_pulses [synthetic 2.5e-6 2.503 2.493] {
        {5e-6 200e-9 12e-3} {30e-6 200e-9 6e-3} {40e-6 200e-9 4e-3}
        {80e-6 200e-9 8e-3} {100e-6 400e-9 9e-3}}]
    set result [startup::figures $columns 1.2]
    harness::near [dict get $result sink_pulses] 4 0 "pulses"
    harness::near [dict get $result sink_peak_ma] 12.0 0.05 "sink peak"
}

harness::check "a sink that stays below 5 mA gives no pulse and its own peak" {
    set columns [sink_pulses [synthetic 2.5e-6 2.503 2.493] {{30e-6 200e-9 4.8e-3}}]
    set result [startup::figures $columns 1.2]
    harness::near [dict get $result sink_pulses] 0 0 "pulses"
    harness::near [dict get $result sink_peak_ma] 4.8 0.05 "sink peak"
    set result [startup::figures [synthetic 2.5e-6 2.503 2.493] 1.2]
    harness::near [dict get $result sink_pulses] 0 0 "pulses of an idle sink"
    harness::near [dict get $result sink_peak_ma] 1e-6 1e-9 "peak of an idle sink"
}

harness::check "a pulse still high at the end counts, since rises are counted, not falls" {
    set columns [sink_pulses [synthetic 2.5e-6 2.503 2.493] {{30e-6 200e-9 8e-3} {114.5e-6 2e-6 20e-3}}]
    set result [startup::figures $columns 1.2]
    harness::near [dict get $result sink_pulses] 2 0 "pulses"
    harness::near [dict get $result sink_peak_ma] [expr {20.0 * (1.0 - 0.5 / 1.0)}] 0.05 "sink peak"
}

harness::check "a current of the wrong sign counts no pulse" {
    set columns [sink_pulses [synthetic 2.5e-6 2.503 2.493] {{30e-6 200e-9 -12e-3} {50e-6 200e-9 -8e-3}}]
    set result [startup::figures $columns 1.2]
    harness::near [dict get $result sink_pulses] 0 0 "pulses"
    harness::near [dict get $result sink_peak_ma] 1e-6 1e-9 "sink peak"
}

harness::check "waveforms without the sink's current fail" {
    set columns [synthetic 2.5e-6 2.503 2.493]
    dict unset columns sink
    harness::fails [list startup::figures $columns 1.2] "*sink*"
}

harness::check "a table without the sink's column fails" {
    set rows {}
    foreach time {0 1e-8 2e-8} {
        set row {}
        foreach name [lrange $startup::names 0 end-1] { lappend row $time 1.0 }
        lappend rows $row
    }
    set path [harness::table $rows]
    harness::fails [list transient::read_table $path $startup::names] "*28 fields, not 30*"
    file delete $path
}

harness::check "a garbled sink current in the table fails" {
    set rows {}
    foreach time {0 1e-8 2e-8} {
        set row {}
        foreach name $startup::names { lappend row $time 1.0 }
        lappend rows $row
    }
    lset rows 1 end nan
    set path [harness::table $rows]
    harness::fails [list transient::read_table $path $startup::names] "*line 2*'nan', not a finite number*"
    file delete $path
}

harness::check "a table with a missing column fails" {
    set path [harness::table {{0 1 0 2} {1e-9 1 1e-9 2}}]
    harness::fails [list transient::read_table $path $startup::names] "*fields*"
    file delete $path
}

harness::check "a missing table fails" {
    harness::fails {transient::read_table /nonexistent/startup.txt $startup::names} "*missing*"
}
