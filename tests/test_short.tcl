# Output-short figure tests
source [file join [file dirname [info script]] .. lib short.tcl]

# build a run to 100 us in 20 ns steps with a short from 20 us to 60 us
# RUN is low from 25 to 42 us and from 52 to 69 us, so the logic retries twice. The pass
# current jumps to 30 mA at the short and decays to 24 mA with a 0.5 us time constant, is
# 24 mA while RUN is high in the second attempt and nothing while RUN is low, and VIN
# carries 0.5 mA more while shorted. READY is low from 25 us to 75 us. VOUT ramps from 0 to
# 2.55 V over 5 us after the removal and decays to 2.5 V with a 4 us time constant; when a
# second bump is given, a second peak of that height follows at 80 us. A ripple adds a
# 4 MHz sine of that amplitude from 70 to 78 us. The sink carries a 3 mA triangle around
# 66 us. With holds set, the restart's hold is at 3.3 V from 30 to 36 us, and the pass
# current is nothing in the hold and 12 mA after it.
proc short_wave {args} {
    set options [dict merge {retries 1 bump 0.0 first 2.55 stop 0 ready_end 1.2 ripple 0.0 holds 0} $args]
    set columns [dict create]
    foreach name [concat time $short::names] { dict set columns $name {} }
    for {set index 0} {$index <= 5000} {incr index} {
        set time [expr {$index * 20e-9}]
        set us [expr {$time * 1e6}]
        set shorted [expr {$us >= 20.0 && $us < 60.0}]
        set clock [expr {[dict get $options stop] && $us > 30.0 ? 0.0 : (fmod($us, 1.0) >= 0.5 ? 1.2 : 0.0)}]
        set run_low [expr {[dict get $options retries] && (($us >= 25.0 && $us < 42.0) || ($us >= 52.0 && $us < 69.0))}]
        set pass 10e-6
        if {$shorted} {
            if {$run_low} {
                set pass 0.0
            } elseif {$us < 42.0} {
                set pass [expr {24e-3 + 6e-3 * exp(-($us - 20.0) / 0.5)}]
            } else {
                set pass 24e-3
            }
            if {[dict get $options holds] && $us >= 30.0} {
                set pass [expr {$us < 36.0 ? 0.0 : 12e-3}]
            }
        }
        set vout 2.5
        if {$shorted} {
            set vout 0.0
        } elseif {$us >= 60.0 && $us < 65.0} {
            set vout [expr {[dict get $options first] * ($us - 60.0) / 5.0}]
        } elseif {$us >= 65.0} {
            set vout [expr {2.5 + ([dict get $options first] - 2.5) * exp(-($us - 65.0) / 4.0)}]
            set bump [dict get $options bump]
            if {$bump > 0.0} {
                set vout [expr {$vout + max(0.0, ($bump - 2.5) * (1.0 - abs($us - 80.0)))}]
            }
            if {$us >= 70.0 && $us < 78.0} {
                set vout [expr {$vout + [dict get $options ripple] * sin(2.0 * 3.141592653589793 * 4.0 * ($us - 70.0))}]
            }
        }
        set ready [expr {$us >= 10.0 && !($us >= 25.0 && $us < 75.0) ? 1.2 : 0.0}]
        if {$us > 99.0} { set ready [dict get $options ready_end] }
        dict lappend columns time $time
        dict lappend columns short [expr {double($shorted)}]
        dict lappend columns vout $vout
        dict lappend columns out [expr {$us >= 20.0 && $us < 61.0 ? 0.8 : 2.0}]
        dict lappend columns lag [expr {$us >= 20.0 && $us < 61.0 ? 1.3 : 2.2}]
        dict lappend columns gate 2.3
        dict lappend columns limit [expr {$shorted && !$run_low ? 1.2 : 0.0}]
        dict lappend columns run [expr {$run_low ? 0.0 : 1.2}]
        dict lappend columns ready $ready
        dict lappend columns clk $clock
        dict lappend columns ivin [expr {$pass + ($shorted ? 0.5e-3 : 0.0)}]
        dict lappend columns pass $pass
        dict lappend columns sink [expr {max(0.0, 3e-3 * (1.0 - abs($us - 66.0)))}]
        dict lappend columns hold [expr {[dict get $options holds] && $us >= 30.0 && $us < 36.0 ? 3.3 : 0.0}]
    }
    return $columns
}

harness::check "limit, average, retries and recovery of a known short" {
    set result [short::figures [short_wave]]
    # the first attempt's last microsecond before RUN falls at 25 us
    harness::near [dict get $result i_limit_ma] 24.0 0.01 "limit"
    harness::near [dict get $result pass_peak_ma] 30.0 0.01 "peak in the short"
    # (24 x 5 + 6 x 0.5 + 24 x 10 + 0.5 x 40) mA us over 40 us
    harness::near [dict get $result i_short_avg_ma] 9.575 0.02 "average supply"
    harness::near [dict get $result retries] 2 0 "retries"
    harness::near [dict get $result flag_rises] 2 0 "rises of the flag"
    harness::near [dict get $result holds] 0 0 "restart holds"
    harness::near [dict get $result ready_short_us] 3.0 0.05 "READY high in the short"
    harness::near [dict get $result out_removal_v] 0.8 1e-6 "OUT at the removal"
    harness::near [dict get $result lag_removal_v] 1.3 1e-6 "lag node at the removal"
    harness::near [dict get $result vout_peak_v] 2.55 1e-6 "peak after the removal"
    harness::near [dict get $result sink_peak_ma] 3.0 1e-6 "sink"
    # 50 mV decays to 25 mV after 4 ln 2 us, 5 us after the removal
    harness::near [dict get $result t_recover_us] [expr {5.0 + 4.0 * log(2.0)}] 0.05 "recovery"
    harness::near [dict get $result t_ready_us] 15.0 0.05 "READY after the removal"
    harness::near [dict get $result vout_before_v] 2.5 1e-9 "output before"
}

harness::check "a restart's hold is counted" {
    harness::near [dict get [short::figures [short_wave holds 1]] holds] 1 0 "one hold"
}

harness::check "without a retry the limit is read before the restart's hold" {
    # the hold rises at 30 us, so the limit is the mean from 28.9 to 29.9 us
    set result [short::figures [short_wave retries 0 holds 1]]
    harness::near [dict get $result i_limit_ma] 24.0 0.01 "limit before the hold"
    harness::near [dict get $result retries] 0 0 "retries"
}

harness::check "ringing after the removal reads its peak-to-peak" {
    set calm [short::figures [short_wave]]
    if {[dict get $calm removal_ring_mv] > 0.2} { error "a smooth decay reads [dict get $calm removal_ring_mv] mV" }
    set ringing [short::figures [short_wave ripple 5e-3]]
    harness::near [dict get $ringing removal_ring_mv] 10.0 0.3 "5 mV of ripple"
    set smaller [short::figures [short_wave ripple 2.5e-3]]
    harness::near [dict get $smaller removal_ring_mv] 5.0 0.2 "2.5 mV of ripple"
}

harness::check "the peak is the higher of two bumps in either order" {
    set later [short::figures [short_wave bump 2.58]]
    harness::near [dict get $later vout_peak_v] 2.5812 1e-3 "later bump higher, on the first's tail"
    set earlier [short::figures [short_wave first 2.58 bump 2.53]]
    harness::near [dict get $earlier vout_peak_v] 2.58 1e-6 "earlier bump higher"
}

harness::check "without a retry the limit is read at the end of the short" {
    set result [short::figures [short_wave retries 0 stop 1]]
    harness::near [dict get $result i_limit_ma] 24.0 0.01 "limit"
    harness::near [dict get $result retries] 0 0 "retries"
}

harness::check "a run that ends soon after the removal fails" {
    set columns [short_wave]
    foreach name [dict keys $columns] {
        dict set columns $name [lrange [dict get $columns $name] 0 3500]
    }
    harness::fails {short::figures $columns} "*at least 20 us*"
}

harness::check "READY low at the end fails" {
    harness::fails {short::figures [short_wave ready_end 0.0]} "*READY is low*"
}

harness::check "a missing table fails" {
    harness::fails {transient::read_table /nonexistent/short.txt $short::names} "*"
}
