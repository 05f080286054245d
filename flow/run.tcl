# Kilvane logic through the stock flow
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib flow.tcl]

set config [file join $root flow config.mk]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow]
}

# run one make target of the flow, and stop on a failure
proc make_target {target args} {
    global env config work
    set log [file join $work make_$target.log]
    set start [clock seconds]
    puts stderr "logic_flow: make $target"
    if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work \
            {*}$args $target >& $log} message]} {
        if {[file exists $log]} {
            set channel [open $log r]
            puts stderr [join [lrange [split [read $channel] \n] end-30 end] \n]
            close $channel
        }
        puts stderr "logic_flow: make $target failed ($message), log in $log"
        exit 1
    }
    puts stderr "logic_flow: make $target took [expr {[clock seconds] - $start}] s"
}

# Read the corners from the config
set channel [open $config r]
set config_text [read $channel]
close $channel
if {![regexp -line {^export CORNERS\s*=\s*(.+)$} $config_text - corners]} {
    puts stderr "logic_flow: $config names no CORNERS"
    exit 1
}

# Start from an empty folder
if {![info exists env(FLOW_HOME)]} {
    puts stderr "logic_flow: FLOW_HOME is not set"
    exit 1
}
file delete -force $work
file mkdir $work

# Keep a calling make's job server away from the flow, which runs serially on NUM_CORES threads
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} { unset -nocomplain env($name) }

# Run the flow, the corner session and KLayout DRC
make_target finish
make_target run RUN_SCRIPT=[file join $root flow corners.tcl] RUN_LOG_NAME_STEM=kilvane_corners
make_target drc

# Print the figures
set stem [file join ihp-sg13g2 kilvane_ctrl base]
if {[catch {flow::figures [file join $work logs $stem] [file join $work reports $stem] $corners} \
        figures]} {
    puts stderr "logic_flow: $figures"
    exit 1
}
foreach {key value} $figures {
    if {[string is integer -strict $value]} {
        puts "$key = $value"
    } else {
        puts "$key = [format %.4f $value]"
    }
}
puts stderr "logic_flow: gate checks in [file join $work reports $stem kilvane_corners.rpt]"
