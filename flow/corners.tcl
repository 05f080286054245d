# Kilvane logic slack at each corner
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set enable_pin [get_pins -of_objects [get_nets strobe_gate] -filter "direction == input"]
set report_file [file join $::env(REPORTS_DIR) kilvane_corners.rpt]
set json_file [file join $::env(REPORTS_DIR) kilvane_corners.json]
file delete -force $report_file $json_file

# Take the worst slack and the strobe gate's check at each corner
set entries {}
foreach corner $::env(CORNERS) {
    set fields [list "\"setup\": [sta::worst_slack -corner $corner -max]" \
                     "\"hold\": [sta::worst_slack -corner $corner -min]"]
    foreach {kind delay} {gate_setup max gate_hold min} {
        set slack {}
        foreach end [find_timing_paths -to $enable_pin -path_delay $delay -scenes $corner] {
            if {[$end is_data_check]} { set slack [sta::time_sta_ui [$end slack]] }
        }
        if {$slack eq ""} {
            error "no data check on the strobe gate's enable at $corner ($delay)"
        }
        lappend fields "\"$kind\": $slack"
    }
    lappend entries "\"$corner\": {[join $fields {, }]}"
    puts "corner $corner: [join $fields {, }]"

    report_checks -to $enable_pin -path_delay min_max -scenes $corner \
        -format full_clock_expanded >> $report_file
}

# Measure the die
set block [ord::get_db_block]
set die [$block getDieArea]
set microns [$block getDbUnitsPerMicron]
set width [expr {double([$die dx]) / $microns}]
set height [expr {double([$die dy]) / $microns}]

# Write the figures for run.tcl
set channel [open $json_file w]
puts $channel "{\"corners\": {[join $entries {, }]}, \"die\": {\"width\": $width, \"height\": $height}}"
close $channel
