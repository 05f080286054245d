# Test harness for the project's own measurements
namespace eval harness {
    variable passed 0
    variable failed 0
    variable misses {}
}

# run one named check and report it
proc harness::check {name body} {
    variable passed
    variable failed
    if {[catch {uplevel 1 $body} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "ok   $name"
    }
}

# assert helpers
proc harness::near {actual expected tolerance {what value}} {
    if {abs($actual - $expected) > $tolerance} {
        error "$what is $actual, expected $expected within $tolerance"
    }
}

proc harness::fails {body pattern} {
    if {![catch {uplevel 1 $body} message]} {
        error "expected an error matching '$pattern', got none"
    }
    if {![string match -nocase $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# write rows to a temporary file
proc harness::table {rows} {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        "kilvane_test_[pid]_[incr ::harness::serial].txt"]
    set channel [open $path w]
    foreach row $rows { puts $channel [join $row " "] }
    close $channel
    return $path
}
set ::harness::serial 0
