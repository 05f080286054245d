# Shared steps of the benches' post scripts
namespace eval post {}

# the run folder that signoff gives, else the current one
proc post::folder {} {
    if {[info exists ::env(SIGNOFF_DIR)]} { return $::env(SIGNOFF_DIR) }
    return .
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
