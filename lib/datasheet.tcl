# Datasheet figures from a sign-off table of values
package require csv

namespace eval datasheet {}

# read values.csv into a list of dicts with row, where, value and unit
proc datasheet::read_values {path} {
    if {![file readable $path]} {
        error "value table $path is missing"
    }
    set channel [open $path r]
    set header [::csv::split [string trimright [gets $channel] \r]]
    foreach column {row where value unit} {
        if {[lsearch -exact $header $column] < 0} {
            close $channel
            error "$path has no '$column' column"
        }
    }
    set records {}
    set number 1
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [::csv::split [string trimright $line \r]]
        if {[llength $fields] != [llength $header]} {
            close $channel
            error "line $number of $path has [llength $fields] fields, not [llength $header]"
        }
        set record [dict create]
        foreach column $header field $fields {
            dict set record $column $field
        }
        set value [dict get $record value]
        if {$value ne "" && ![string is double -strict $value]} {
            close $channel
            error "line $number of $path gives '$value', not a number"
        }
        lappend records $record
    }
    close $channel
    return $records
}

# least, typical and greatest of some rows' values
# The typical value is the one at tt alone, at the corner's own supply and temperature and
# without mismatch; where tt has several (loads, edges), it is the worst of them in the
# sense that the row's limit judges: the least for a minimum row and the greatest for a
# maximum row. Rows without such a value have no typical value.
proc datasheet::summary {records rows sense} {
    if {$sense ni {min max}} {
        error "a row is judged as min or max, not '$sense'"
    }
    set all {}
    set typical {}
    foreach record $records {
        if {[dict get $record row] ni $rows || [dict get $record value] eq ""} continue
        set value [dict get $record value]
        lappend all $value
        set where [dict get $record where]
        if {[regexp {^tt( |$)} $where] && ![regexp {sample|temp=|vdd=} $where]} {
            lappend typical $value
        }
    }
    if {[llength $all] == 0} {
        error "no value of [join $rows {, }]"
    }
    set sorted [lsort -real $all]
    set typ ""
    if {[llength $typical] > 0} {
        set typ [expr {$sense eq "min" ? [tcl::mathfunc::min {*}$typical] : [tcl::mathfunc::max {*}$typical]}]
    }
    return [dict create min [lindex $sorted 0] typ $typ max [lindex $sorted end] count [llength $all]]
}

# a number for a table, with a set count of significant digits
proc datasheet::number {value {digits 4}} {
    if {$value eq ""} { return "" }
    return [format "%.${digits}g" $value]
}
