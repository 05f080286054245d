# Calibration logic bench in Icarus
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib logic.tcl]

set work [file join $root build logic_bench]
if {[info exists env(SIGNOFF_DIR)]} { set work $env(SIGNOFF_DIR) }
file mkdir $work
set rtl [file join $root rtl kilvane_ctrl.sv]
set limit 600

if {[catch {
    # compile and run the testbench and the reset test
    set failures 0
    foreach top {kilvane_ctrl_tb kilvane_ctrl_reset_tb} {
        puts stderr "logic_bench: compiling $top"
        set image [logic::compile $top [list $rtl [file join $root benches logic $top.sv]] $work]
        puts stderr "logic_bench: running $top"
        set log($top) [logic::simulate $image [file join $work $top.log] $limit]
        incr failures [logic::count $log($top) failures]
    }

    # read the reset test's unknown outputs
    set unknown [logic::count $log(kilvane_ctrl_reset_tb) unknown_outputs]
} message]} {
    puts stderr "logic_bench: $message"
    exit 1
}

puts "failures = $failures"
puts "unknown_outputs = $unknown"
