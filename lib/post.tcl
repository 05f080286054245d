# Shared steps of the benches' post scripts
namespace eval post {}

# the run folder that signoff gives, else the current one
proc post::folder {} {
    if {[info exists ::env(SIGNOFF_DIR)]} { return $::env(SIGNOFF_DIR) }
    return .
}

# whole text files
proc post::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc post::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# evaluate script in the caller and print its dict of figures, or fail with label
proc post::report {label script} {
    if {[catch {uplevel 1 $script} result]} {
        puts stderr "$label: $result"
        exit 1
    }
    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}

# true for a finite number; ngspice writes nan and inf for a failed step
proc post::finite {text} {
    if {![string is double -strict $text]} { return 0 }
    if {[catch {expr {abs($text) < 1e300}} finite]} { return 0 }
    return $finite
}

# read "name value" lines, or "name = value" with a separator, into a dict of value
# lists, in the order written
proc post::read_values {path {separator ""}} {
    if {![file readable $path]} {
        error "value file $path is missing"
    }
    set channel [open $path r]
    set values [dict create]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {$separator eq ""} {
            if {[llength $fields] != 2} {
                close $channel
                error "line $number of $path has [llength $fields] fields, not a name and a value"
            }
            lassign $fields name value
        } else {
            if {[llength $fields] != 3 || [lindex $fields 1] ne $separator} {
                close $channel
                error "line $number of $path is not 'name $separator value'"
            }
            lassign $fields name - value
        }
        if {![post::finite $value]} {
            close $channel
            error "line $number of $path gives $name as '$value', not a finite number"
        }
        dict lappend values $name $value
    }
    close $channel
    if {[dict size $values] == 0} {
        error "value file $path holds no values"
    }
    return $values
}

# the one value written under name
proc post::value {values name} {
    if {![dict exists $values $name]} {
        error "no value of $name was written"
    }
    set list [dict get $values $name]
    if {[llength $list] != 1} {
        error "$name was written [llength $list] times, not once"
    }
    return [lindex $list 0]
}

# read a table of width numeric columns into a list of rows
proc post::read_rows {path width} {
    if {![file readable $path]} {
        error "table $path is missing"
    }
    set channel [open $path r]
    set rows {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            close $channel
            error "line $number of $path has [llength $fields] fields, not $width"
        }
        foreach field $fields {
            if {![post::finite $field]} {
                close $channel
                error "line $number of $path holds '$field', not a finite number"
            }
        }
        lappend rows $fields
    }
    close $channel
    if {[llength $rows] < 2} {
        error "table $path has fewer than two rows"
    }
    return $rows
}
