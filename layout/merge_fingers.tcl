# Parallel finger merge

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

# read a netlist, joining continuation lines
proc read_lines {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

# split a value with an SI suffix into a number
proc number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp {^([-+0-9.eE]+)([fpnumk]?)$} $text -> mantissa suffix]} {
        fail "unreadable value $text"
    }
    if {![string is double -strict $mantissa]} {
        fail "unreadable value $text"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scale $suffix]}]
}

# join fingers of one size on the same nets into one device
# Magic extracts one device per finger, and device evaluation takes most of a bench's time.
# Each group becomes one device with ng set to its count, as the schematic has it, and the
# wiring capacitors pass through. A device with every terminal on one net is dropped, as
# LVS drops it.
proc merge {lines} {
    set groups {}
    set order {}
    set output {}
    set devices 0
    set dropped 0
    foreach line $lines {
        if {![regexp -nocase {^x} $line]} {
            lappend output $line
            continue
        }
        incr devices

        # read drain, gate, source, bulk, model and parameters
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6} {
            fail "short device line: $line"
        }
        lassign [lrange $words 1 5] drain gate source bulk model
        set parameters {}
        foreach word [lrange $words 6 end] {
            if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value]} {
                fail "unreadable parameter $word in: $line"
            }
            dict set parameters $key $value
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                fail "device without $key: $line"
            }
            number [dict get $parameters $key]
        }
        if {[dict exists $parameters ng] || [dict exists $parameters m]} {
            fail "device already merged: $line"
        }
        if {[llength [lsort -unique [list $drain $gate $source $bulk]]] == 1} {
            incr dropped
            continue
        }

        # key the device by its nets, the source and drain in either order, and its size
        set ends [lsort [list $drain $source]]
        set key [list $model {*}$ends $gate $bulk [dict get $parameters w] [dict get $parameters l]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create drain $drain source $source count 0 \
                ad 0.0 as 0.0 pd 0.0 ps 0.0 rest [dict remove $parameters w l ad as pd ps]]
        }
        # add each diffusion's area and perimeter to the net that it is on
        set group [dict get $groups $key]
        dict incr group count
        set same [expr {$drain eq [dict get $group drain]}]
        foreach {area net_area} [list ad [expr {$same ? "ad" : "as"}] as [expr {$same ? "as" : "ad"}] \
                pd [expr {$same ? "pd" : "ps"}] ps [expr {$same ? "ps" : "pd"}]] {
            if {[dict exists $parameters $area]} {
                dict set group $net_area [expr {[dict get $group $net_area] + [number [dict get $parameters $area]]}]
            }
        }
        dict set groups $key $group
    }
    if {$devices == 0} {
        fail "no device found"
    }

    # write each group as one device ahead of the .ends line
    set merged {}
    set index 0
    foreach key $order {
        lassign $key model - - gate bulk width length
        set group [dict get $groups $key]
        set count [dict get $group count]
        set line [format "X%d %s %s %s %s %s w=%.6gu l=%s ng=%d" $index \
            [dict get $group drain] $gate [dict get $group source] $bulk $model \
            [expr {[number $width] * $count * 1e6}] $length $count]
        foreach area {ad as pd ps} {
            append line [format " %s=%.6g" $area [dict get $group $area]]
        }
        dict for {name value} [dict get $group rest] {
            append line " $name=$value"
        }
        lappend merged $line
        incr index
    }
    set at [lsearch -regexp $output {^\.ends}]
    if {$at < 0} {
        fail "no .ends line"
    }
    puts "merge_fingers: $devices devices into [llength $merged], $dropped dropped with every terminal on one net"
    return [linsert $output $at {*}$merged]
}

if {$argc != 2} {
    fail "usage: merge_fingers.tcl EXTRACTED MERGED"
}
lassign $argv source target
set lines [merge [read_lines $source]]
set handle [open $target w]
puts $handle [join $lines \n]
close $handle
puts "merge_fingers: wrote $target"
