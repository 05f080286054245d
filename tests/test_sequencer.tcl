# Sequencer quick check in Icarus
set root [file normalize [file join [file dirname [info script]] ..]]

harness::check "the sequencer calibrates, releases and drops out as its quick check expects" {
    set work [file join $root build tests]
    file mkdir $work
    exec iverilog -g2012 -s kilvane_ctrl_tb -o [file join $work kilvane_ctrl_tb.vvp] \
        [file join $root rtl kilvane_ctrl.sv] [file join $root tests cases kilvane_ctrl_tb.sv]
    set log [exec vvp -n [file join $work kilvane_ctrl_tb.vvp]]
    if {![regexp {failures = (\d+)} $log -> failures]} {
        error "the quick check printed no failure count"
    }
    if {$failures != 0} {
        error "$failures failures:\n$log"
    }
}
