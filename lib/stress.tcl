# Device stress figures
namespace eval stress {}

# read the MOS tables that ngspice's show command writes for ids, vds and vgs
# Each block starts with the device kind, then a device row, a model row and one row a
# parameter, in columns. Only PSP blocks are MOS; the kit's resistors are shown too, with
# no such parameters. The device names are cut to the column width, so they serve only
# to label the worst.
proc stress::read_show {path} {
    if {![file readable $path]} {
        error "device table $path is missing"
    }
    set channel [open $path r]
    set devices {}
    set block {}
    set mos 0
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[string match "*: A simulator independent device*" $line]} {
            set mos [string match "PSP*" [lindex $fields 0]]
            set block {}
            continue
        }
        if {!$mos} continue
        set label [lindex $fields 0]
        set values [lrange $fields 1 end]
        switch -- $label {
            device {
                set block [dict create device $values]
            }
            ids - vds - vgs {
                if {$block eq ""} {
                    close $channel
                    error "line $number of $path gives $label before any device row"
                }
                foreach value $values {
                    if {![string is double -strict $value]} {
                        close $channel
                        error "line $number of $path holds '$value' for $label, not a number"
                    }
                }
                dict set block $label $values
                if {[dict exists $block ids] && [dict exists $block vds] && [dict exists $block vgs]} {
                    set names [dict get $block device]
                    foreach key {ids vds vgs} {
                        if {[llength [dict get $block $key]] != [llength $names]} {
                            close $channel
                            error "line $number of $path has [llength [dict get $block $key]] values of $key for [llength $names] devices"
                        }
                    }
                    foreach name $names ids [dict get $block ids] vds [dict get $block vds] vgs [dict get $block vgs] {
                        lappend devices [list $name $ids $vds $vgs]
                    }
                    set block {}
                }
            }
        }
    }
    close $channel
    if {[llength $devices] == 0} {
        error "device table $path lists no device"
    }
    return $devices
}

# largest drain-source voltage of a device conducting at least on_current, and the
# largest gate-source voltage of any device
proc stress::figures {devices {on_current 1e-7}} {
    set vds_max -1.0
    set vds_name ""
    set vgs_max -1.0
    set conducting 0
    foreach device $devices {
        lassign $device name ids vds vgs
        if {abs($vgs) > $vgs_max} { set vgs_max [expr {abs($vgs)}] }
        if {abs($ids) < $on_current} continue
        incr conducting
        if {abs($vds) > $vds_max} {
            set vds_max [expr {abs($vds)}]
            set vds_name $name
        }
    }
    if {$conducting == 0} { error "no device conducts $on_current A or more" }
    return [dict create vds_max_v $vds_max vgs_max_v $vgs_max conducting $conducting worst $vds_name]
}
