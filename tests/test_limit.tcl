# Current-limit figure tests
source [file join [file dirname [info script]] .. lib limit.tcl]

# build a short from 10 us to 60 us, a run to 90 us in 10 ns steps
# The pass current jumps to peak at the short, falls to limit with tau and, when dip is
# given, undershoots by dip and recovers with the same tau. VOUT rises to 2.7 V after the
# removal. LIMIT is high from 1 us after the short, and it, OUT and the lag node return
# 1 us after the removal. The supply carries 1 mA more than the pass device while shorted,
# and the limit's own current rises from 10 nA to 1 mA 0.5 us into the short.
proc limit_wave {peak limit tau {dip 0.0}} {
    set columns [dict create]
    foreach name [concat time $limit::names] { dict set columns $name {} }
    for {set index 0} {$index <= 9000} {incr index} {
        set time [expr {$index * 10e-9}]
        set shorted [expr {$time >= 10e-6 && $time < 60e-6 ? 1.0 : 0.0}]
        set pass 35e-6
        set vout 2.5
        if {$shorted} {
            set since [expr {$time - 10e-6}]
            if {$dip == 0.0} {
                set pass [expr {$limit + ($peak - $limit) * exp(-$since / $tau)}]
            } elseif {$since < 1e-6} {
                set pass [expr {$peak - ($peak - $limit + $dip) * $since / 1e-6}]
            } else {
                set pass [expr {$limit - $dip * exp(-($since - 1e-6) / $tau)}]
            }
            set vout 0.0
        } elseif {$time >= 60e-6} {
            set vout [expr {min(2.7, 2.7 * ($time - 60e-6) / 2e-6)}]
        }
        dict lappend columns time $time
        dict lappend columns short $shorted
        dict lappend columns vout $vout
        set wound [expr {$time >= 10e-6 && $time < 61e-6}]
        dict lappend columns out [expr {$wound ? 0.05 : 2.0}]
        dict lappend columns lag [expr {$wound ? 0.1 : 2.1}]
        dict lappend columns gate 2.3
        dict lappend columns limit [expr {$time >= 11e-6 && $time < 61e-6 ? 1.2 : 0.0}]
        dict lappend columns pass $pass
        dict lappend columns supply [expr {$pass + 1e-3 * $shorted}]
        dict lappend columns cell [expr {$time >= 10.5e-6 && $time < 61e-6 ? 1e-3 : 10e-9}]
    }
    return $columns
}

harness::check "limit, peak, settling and flag of a known short" {
    set result [limit::figures [limit_wave 40e-3 25e-3 1e-6]]
    harness::near [dict get $result i_limit_ma] 25.0 0.02 "limit"
    harness::near [dict get $result pass_peak_ma] 40.0 0.01 "peak"
    harness::near [dict get $result limit_ring_pct] 0.0 1e-9 "ringing"
    # 15 mA decays to 1% of 25 mA after tau ln 60
    harness::near [dict get $result t_limit_settle_us] [expr {log(60.0)}] 0.1 "settling"
    harness::near [dict get $result vin_short_ma] 26.3 0.02 "supply in the short"
    harness::near [dict get $result out_removal_v] 0.05 1e-6 "OUT at the removal"
    harness::near [dict get $result lag_removal_v] 0.1 1e-6 "lag node at the removal"
    harness::near [dict get $result vout_peak_held_v] 2.7 1e-6 "peak after the removal"
    harness::near [dict get $result flag_idle_v] 0.0 1e-9 "flag before"
    harness::near [dict get $result flag_short_v] 1.2 1e-9 "flag in the short"
    harness::near [dict get $result t_flag_us] 1.0 0.02 "flag time"
    harness::near [dict get $result limit_idle_na] 10.0 1e-6 "idle current"
}

harness::check "an undershoot reads as its recovery" {
    set result [limit::figures [limit_wave 40e-3 25e-3 1e-6 2e-3]]
    harness::near [dict get $result limit_ring_pct] 8.0 0.05 "ringing"
}

harness::check "a rebound before the flag rises is not ringing" {
    set columns [limit_wave 40e-3 25e-3 1e-6 2e-3]
    set flag {}
    foreach time [dict get $columns time] {
        lappend flag [expr {$time >= 16e-6 && $time < 61e-6 ? 1.2 : 0.0}]
    }
    dict set columns limit $flag
    set result [limit::figures $columns]
    # 2 mA recovers with 1 us, so 2 mA x exp(-5) is left when the flag rises
    harness::near [dict get $result limit_ring_pct] [expr {100.0 * 2e-3 * exp(-5.0) / 25e-3}] 0.01 "ringing"
    harness::near [dict get $result t_flag_us] 6.0 0.02 "flag time"
}

# add a ripple of amplitude at 4 MHz to VOUT from 62.5 us to 70 us
proc add_ripple {columns amplitude} {
    set vout {}
    foreach time [dict get $columns time] value [dict get $columns vout] {
        if {$time >= 62.5e-6 && $time < 70e-6} {
            set value [expr {$value + $amplitude * sin(2.0 * 3.141592653589793 * 4e6 * ($time - 62.5e-6))}]
        }
        lappend vout $value
    }
    dict set columns vout $vout
    return $columns
}

harness::check "ringing after the removal reads its peak-to-peak" {
    set calm [limit::figures [limit_wave 40e-3 25e-3 1e-6]]
    harness::near [dict get $calm removal_ring_mv] 0.0 0.01 "a flat output"
    set ringing [limit::figures [add_ripple [limit_wave 40e-3 25e-3 1e-6] 5e-3]]
    harness::near [dict get $ringing removal_ring_mv] 10.0 0.3 "5 mV of ripple"
    set smaller [limit::figures [add_ripple [limit_wave 40e-3 25e-3 1e-6] 2.5e-3]]
    harness::near [dict get $smaller removal_ring_mv] 5.0 0.2 "2.5 mV of ripple"
}

harness::check "a slow exponential tail is not ringing" {
    set times {}
    set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {$index * 10e-9}]
        lappend times $time
        lappend values [expr {2.5 + 0.05 * exp(-$time / 5e-6)}]
    }
    set ring [transient::ringing $times $values 1e-6 20e-6 1e-6]
    if {$ring > 0.1e-3} { error "a 5 us tail reads $ring V of ringing" }
}

harness::check "a window shorter than the average fails" {
    set times {0.0 1e-8 2e-8 3e-8}
    harness::fails {transient::ringing $times {1 1 1 1} 0.0 3e-8 1e-6} "*shorter than the average*"
}

harness::check "a short under 50 us fails" {
    set columns [limit_wave 40e-3 25e-3 1e-6]
    set control {}
    foreach time [dict get $columns time] value [dict get $columns short] {
        lappend control [expr {$time >= 55e-6 ? 0.0 : $value}]
    }
    dict set columns short $control
    harness::fails {limit::figures $columns} "*at least 50 us*"
}

harness::check "the loop's margin comes from the shared reader" {
    set rows {}
    for {set index 0} {$index <= 140} {incr index} {
        set frequency [expr {10.0 ** (2.0 + $index / 20.0)}]
        set x [expr {$frequency / 1e3}]
        set norm [expr {1.0 + $x * $x}]
        lappend rows [list $frequency [expr {1000.0 / $norm}] [expr {-1000.0 * $x / $norm}]]
    }
    set result [limit::loop $rows]
    harness::near [dict get $result limit_pm_deg] 90.0 0.5 "margin"
    harness::near [expr {[dict get $result limit_ugf_hz] / 1e6}] 1.0 0.02 "crossover"
    harness::near [dict get $result limit_crossings] 1 0 "crossings"
}
