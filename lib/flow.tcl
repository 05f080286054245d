# Stock flow report figures
package require json
source [file join [file dirname [info script]] post.tcl]

namespace eval flow {}

# one of the flow's JSON reports, as a dict
proc flow::read_json {path} {
    if {![file isfile $path]} {
        error "report $path is missing"
    }
    set text [post::read_file $path]
    if {[catch {json::json2dict $text} values] || [catch {dict size $values}]} {
        error "report $path is garbled: not a JSON object"
    }
    return $values
}

# one finite number from a report
# OpenSTA writes 1e30 where no path was timed, so such a value is refused too.
proc flow::number {values key path} {
    if {![dict exists $values {*}$key]} {
        error "report $path has no field [join $key .]"
    }
    set value [dict get $values {*}$key]
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e29} {
        error "report $path: field [join $key .] is '$value', not a finite number"
    }
    return [expr {double($value)}]
}

# one count from a report
proc flow::count {values key path} {
    set value [flow::number $values $key $path]
    if {$value < 0 || $value != round($value)} {
        error "report $path: field [join $key .] is '$value', not a count"
    }
    return [expr {int($value)}]
}

# KLayout findings, split into density rules and all others
# A density or coverage rule is judged over the whole chip, whose top level
# fills, so its findings on this block are kept apart from the others.
proc flow::drc_findings {path} {
    if {![file isfile $path]} {
        error "KLayout report $path is missing"
    }
    set text [post::read_file $path]
    if {![regexp {<report-database>.*</report-database>} $text]} {
        error "KLayout report $path is garbled: no report database"
    }

    # rule descriptions
    set density {}
    foreach {- name description} [regexp -all -inline \
            {<name>([^<]*)</name>\s*<description>([^<]*)</description>} $text] {
        if {[regexp -nocase {density|coverage} $description]} { lappend density $name }
    }

    # count the items
    set rules 0
    set fills 0
    foreach item [regexp -all -inline {<item>.*?</item>} $text] {
        if {![regexp {<category>'?([^<']*)'?</category>} $item - category]} {
            error "KLayout report $path is garbled: an item without a rule"
        }
        if {$category in $density} { incr fills } else { incr rules }
    }
    return [dict create rules $rules density $fills]
}

# figures of one finished run
proc flow::figures {log_dir report_dir corners} {
    set final_path [file join $log_dir 6_report.json]
    set route_path [file join $log_dir 5_2_route.json]
    set corner_path [file join $report_dir kilvane_corners.json]
    set drc_path [file join $report_dir 6_drc.lyrdb]
    set final [flow::read_json $final_path]
    set route [flow::read_json $route_path]
    set session [flow::read_json $corner_path]
    set drc [flow::drc_findings $drc_path]
    set result [dict create]

    # slack at each corner and overall
    set slacks [list [flow::number $final finish__timing__setup__ws $final_path] \
                     [flow::number $final finish__timing__hold__ws $final_path]]
    if {[llength $corners] == 0} {
        error "no corners were named"
    }
    foreach corner $corners {
        foreach check {setup hold gate_setup gate_hold} {
            set slack [flow::number $session [list corners $corner $check] $corner_path]
            dict set result ${check}_slack_${corner}_ns $slack
            lappend slacks $slack
        }
    }
    dict set result slack_ns [tcl::mathfunc::min {*}$slacks]

    # violations
    dict set result drc_errors [flow::count $route detailedroute__route__drc_errors $route_path]
    dict set result antenna_nets \
        [flow::count $route detailedroute__antenna__violating__nets $route_path]
    set electrical 0
    foreach limit {max_slew max_cap max_fanout} {
        incr electrical [flow::count $final finish__timing__drv__$limit $final_path]
    }
    dict set result electrical_violations $electrical
    dict set result klayout_violations [dict get $drc rules]
    dict set result density_findings [dict get $drc density]
    dict set result violations [expr {[dict get $result drc_errors] + [dict get $result antenna_nets] \
        + $electrical + [dict get $drc rules]}]

    # area and size
    dict set result area_um2 [flow::number $final finish__design__core__area $final_path]
    dict set result cell_area_um2 [flow::number $final finish__design__instance__area $final_path]
    dict set result cells [flow::count $final finish__design__instance__count $final_path]
    dict set result width_um [flow::number $session {die width} $corner_path]
    dict set result height_um [flow::number $session {die height} $corner_path]
    foreach key {area_um2 width_um height_um} {
        if {[dict get $result $key] <= 0.0} {
            error "$key is [dict get $result $key], not positive"
        }
    }
    return $result
}
