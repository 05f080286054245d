# Device stress figure tests
source [file join [file dirname [info script]] .. lib stress.tcl]

# write a show table in ngspice's layout
proc show_table {blocks} {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        "kilvane_stress_[pid]_[incr ::harness::serial].txt"]
    set channel [open $path w]
    foreach block $blocks {
        lassign $block kind names ids vds vgs
        puts $channel " $kind: A simulator independent device loaded with OSDI"
        puts $channel "     device [join $names]"
        puts $channel "      model [join $names]"
        if {$ids ne ""} {
            puts $channel "        ids [join $ids]"
            puts $channel "        vds [join $vds]"
            puts $channel "        vgs [join $vgs]"
        } else {
            puts $channel "        ids [join [lrepeat [llength $names] ?????????]]"
        }
        puts $channel ""
    }
    close $channel
    return $path
}

harness::check "the largest drain-source voltage of a conducting device, in either order" {
    set path [show_table {
        {PSP103VA {n.a n.b n.c} {1e-5 1e-12 -2e-6} {1.5 3.6 -2.9} {0.8 -3.6 -1.0}}
        {r3_cmc {n.r1 n.r2} {} {} {}}
        {PSP103VA {n.d} {3e-4} {2.1} {1.2}}
    }]
    set result [stress::figures [stress::read_show $path]]
    harness::near [dict get $result vds_max_v] 2.9 1e-9 "drain-source voltage"
    harness::near [dict get $result vgs_max_v] 3.6 1e-9 "gate-source voltage"
    harness::near [dict get $result conducting] 3 0 "conducting devices"
    if {[dict get $result worst] ne "n.c"} { error "worst device is [dict get $result worst]" }
    file delete $path
    set path [show_table {
        {PSP103VA {n.d} {3e-4} {2.1} {1.2}}
        {PSP103VA {n.c n.b n.a} {-2e-6 1e-12 1e-5} {-2.9 3.6 1.5} {-1.0 -3.6 0.8}}
    }]
    set result [stress::figures [stress::read_show $path]]
    harness::near [dict get $result vds_max_v] 2.9 1e-9 "drain-source voltage, other order"
    file delete $path
}

harness::check "a device under the on current does not count" {
    set path [show_table {{PSP103VA {n.a n.b} {2e-7 5e-8} {1.0 3.5} {0.5 0.5}}}]
    set result [stress::figures [stress::read_show $path]]
    harness::near [dict get $result vds_max_v] 1.0 1e-9 "drain-source voltage"
    file delete $path
}

harness::check "a missing or garbled device table fails" {
    harness::fails {stress::read_show /nonexistent/stress.txt} "*missing*"
    set path [show_table {{PSP103VA {n.a n.b} {1e-5 abc} {1.0 2.0} {0.5 0.5}}}]
    harness::fails [list stress::read_show $path] "*not a number*"
    file delete $path
    set path [show_table {{PSP103VA {n.a n.b} {1e-5} {1.0 2.0} {0.5 0.5}}}]
    harness::fails [list stress::read_show $path] "*values of ids*"
    file delete $path
    set path [show_table {{r3_cmc {n.r1} {} {} {}}}]
    harness::fails [list stress::read_show $path] "*no device*"
    file delete $path
}
