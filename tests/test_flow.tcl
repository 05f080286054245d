# Stock flow report tests
source [file join [file dirname [info script]] .. lib flow.tcl]

set flow_cases [file join [file dirname [info script]] cases]

# copy a case to a temporary folder, with one file rewritten or removed
proc flow_case {name {file {}} {text {}}} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        "kilvane_flow_[pid]_[incr ::harness::serial]"]
    file mkdir $folder
    foreach path [glob -directory [file join $::flow_cases $name] *] {
        file copy $path $folder
    }
    if {$file ne ""} {
        file delete [file join $folder $file]
        if {$text ne ""} {
            set channel [open [file join $folder $file] w]
            puts $channel $text
            close $channel
        }
    }
    return $folder
}

# a case's file with one field's text replaced
proc flow_edit {name file from to} {
    set channel [open [file join $::flow_cases $name $file] r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} { error "'$from' is not in $name/$file" }
    return [flow_case $name $file [string map [list $from $to] $text]]
}

proc flow_figures {folder} {
    return [flow::figures $folder $folder {slow fast}]
}


harness::check "a known run, worst at slow setup" {
    set result [flow_figures [flow_case flow_setup]]
    harness::near [dict get $result slack_ns] 0.085 1e-9 "worst slack"
    harness::near [dict get $result setup_slack_slow_ns] 0.085 1e-9 "slow setup"
    harness::near [dict get $result setup_slack_fast_ns] 399.48 1e-9 "fast setup"
    harness::near [dict get $result hold_slack_slow_ns] 0.294 1e-9 "slow hold"
    harness::near [dict get $result hold_slack_fast_ns] 0.124 1e-9 "fast hold"
    harness::near [dict get $result gate_hold_slack_fast_ns] 0.177 1e-9 "fast gate hold"
    harness::near [dict get $result drc_errors] 2 0 "routing DRC errors"
    harness::near [dict get $result antenna_nets] 1 0 "antenna nets"
    harness::near [dict get $result electrical_violations] 1 0 "slew, load and fanout"
    harness::near [dict get $result klayout_violations] 1 0 "KLayout rules"
    harness::near [dict get $result density_findings] 2 0 "density findings"
    harness::near [dict get $result violations] 5 0 "violations"
    harness::near [dict get $result area_um2] 6553.61 1e-9 "core area"
    harness::near [dict get $result cells] 143 0 "cells"
    harness::near [dict get $result width_um] 118.105 1e-9 "width"
    harness::near [dict get $result height_um] 96.5 1e-9 "height"
}

harness::check "a known run, worst at fast hold and negative" {
    set result [flow_figures [flow_case flow_hold]]
    harness::near [dict get $result slack_ns] -0.04 1e-9 "worst slack"
    harness::near [dict get $result hold_slack_fast_ns] -0.04 1e-9 "fast hold"
    harness::near [dict get $result setup_slack_slow_ns] 12.5 1e-9 "slow setup"
    harness::near [dict get $result violations] 3 0 "violations"
    harness::near [dict get $result density_findings] 1 0 "density findings"
}

harness::check "a corner missing from the session fails" {
    harness::fails {flow::figures [flow_case flow_setup] [flow_case flow_setup] {slow fast typ}} "*corners.typ*"
    harness::fails {flow::figures [flow_case flow_setup] [flow_case flow_setup] {}} "*no corners*"
}

harness::check "a missing report fails" {
    foreach file {6_report.json 5_2_route.json kilvane_corners.json 6_drc.lyrdb} {
        harness::fails [list flow_figures [flow_case flow_setup $file]] "*$file*missing*"
    }
}

harness::check "a missing field fails" {
    harness::fails {flow_figures [flow_edit flow_setup 6_report.json "__hold__ws" "__hold__wns"]} \
        "*finish__timing__hold__ws*"
    harness::fails {flow_figures [flow_edit flow_setup 5_2_route.json "__antenna__violating__nets" "__antenna"]} \
        "*violating__nets*"
    harness::fails {flow_figures [flow_edit flow_hold kilvane_corners.json {"gate_hold": 0.43} {"gate": 0.43}]} \
        "*corners.slow.gate_hold*"
    harness::fails {flow_figures [flow_edit flow_setup kilvane_corners.json {"height": 96.5} {"depth": 96.5}]} \
        "*die.height*"
}

harness::check "a garbled value fails" {
    harness::fails {flow_figures [flow_edit flow_setup 6_report.json "0.085," "\"N/A\","]} "*not a finite number*"
    harness::fails {flow_figures [flow_edit flow_setup 6_report.json "0.124," "1e30,"]} "*not a finite number*"
    harness::fails {flow_figures [flow_edit flow_setup 5_2_route.json "\": 2," "\": 1.5,"]} "*not a count*"
    harness::fails {flow_figures [flow_edit flow_setup 5_2_route.json "\": 1," "\": -1,"]} "*not a count*"
    harness::fails {flow_figures [flow_edit flow_setup kilvane_corners.json "0.294" "nan"]} "*garbled*"
    harness::fails {flow_figures [flow_case flow_setup 6_report.json "\{\"finish__timing__setup__ws\": 1"]} "*garbled*"
    harness::fails {flow_figures [flow_case flow_setup 6_drc.lyrdb "<report-database>"]} "*garbled*"
    harness::fails {flow_figures [flow_edit flow_setup kilvane_corners.json "96.5" "0"]} "*not positive*"
}
