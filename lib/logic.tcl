# Logic bench steps
namespace eval logic {}

# the one count that a bench printed as "name = N"
# A line that begins with the name but does not hold a whole count is an error, as is a
# second line, so that a broken bench never reads as a pass.
proc logic::count {log name} {
    set counts {}
    foreach line [split $log \n] {
        set line [string trim $line]
        if {![regexp "^$name\\M" $line]} continue
        if {![regexp "^$name = (\\d+)$" $line -> count]} {
            error "the line '$line' holds no count of $name"
        }
        lappend counts [scan $count %d]
    }
    if {[llength $counts] == 0} {
        error "no count of $name was printed"
    }
    if {[llength $counts] > 1} {
        error "$name was printed [llength $counts] times ([join $counts {, }]), not once"
    }
    return [lindex $counts 0]
}

# compile one top module of the rtl and a testbench
proc logic::compile {top sources work} {
    set image [file join $work $top.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$sources >& [file join $work $top.compile.log]}]} {
        error "iverilog failed on $top:\n[logic::tail [file join $work $top.compile.log]]"
    }
    if {![file exists $image]} {
        error "iverilog wrote no $image"
    }
    return $image
}

# run a compiled bench, echo its lines to stderr and return its log
# The simulated time of each bench is fixed, and the wall limit in seconds only catches a hang.
proc logic::simulate {image log_path limit} {
    set pipe [open |[list timeout $limit vvp -n $image 2>@1] r]
    set channel [open $log_path w]
    set log {}
    while {[gets $pipe line] >= 0} {
        puts stderr "  $line"
        puts $channel $line
        append log $line \n
    }
    close $channel
    if {[catch {close $pipe} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS" && [lindex $status 2] == 124} {
            error "[file tail $image] ran past the limit of $limit s"
        }
        error "[file tail $image] failed: $message"
    }
    return $log
}

# the last lines of a file, for an error message
proc logic::tail {path {lines 20}} {
    if {![file readable $path]} { return "" }
    set channel [open $path r]
    set text [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $text end-[expr {$lines - 1}] end] \n]
}
