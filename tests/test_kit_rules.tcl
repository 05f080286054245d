# Kit rule measurement tests
set root [file normalize [file join [file dirname [info script]] ..]]

namespace eval kit_rules {
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable script [file join $::root scripts kit_rules.py]
    variable work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        kilvane_kit_rules_[pid]]

    # layer numbers from the kit's layer map, kept apart from the script's own
    variable layers {
        activ {1 0} gatpoly {5 0} nsd {7 0} psd {14 0} nwell {31 0}
        metal1 {8 0} metal2 {10 0} metal3 {30 0} metal4 {50 0} metal5 {67 0}
        topmetal1 {126 0} topmetal2 {134 0}
    }
    variable metals {metal1 metal2 metal3 metal4 metal5 topmetal2}

    variable generator {
import sys
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
cells = {}

def cell(name):
    if name not in cells:
        cells[name] = layout.create_cell(name)
    return cells[name]

for item in sys.argv[2:]:
    words = item.split()
    if words[0] == "place":
        child = cell(words[1])
        at = db.DTrans(float(words[2]), float(words[3]))
        cell("top").insert(db.DCellInstArray(child.cell_index(), at))
    else:
        target = cell(words[0])
        box = db.DBox(*map(float, words[3:7]))
        target.shapes(layout.layer(int(words[1]), int(words[2]))).insert(box)

layout.write(sys.argv[1])
}
}

file mkdir $kit_rules::work
set channel [open [file join $kit_rules::work draw.py] w]
puts $channel $kit_rules::generator
close $channel

# draw a layout from {LAYER X1 Y1 X2 Y2 ?CELL?} and {place CELL X Y} items, in um
proc kit_rules::draw {name items} {
    variable python
    variable work
    variable layers
    set words {}
    foreach item $items {
        if {[lindex $item 0] eq "place"} {
            lappend words [join $item " "]
            continue
        }
        lassign $item layer x1 y1 x2 y2 cell
        if {$cell eq ""} { set cell top }
        lappend words [join [list $cell {*}[dict get $layers $layer] $x1 $y1 $x2 $y2] " "]
    }
    set path [file join $work $name.gds]
    exec $python [file join $work draw.py] $path {*}$words
    return $path
}

# run the script, keeping its exit code, output and figures
proc kit_rules::run {args} {
    variable python
    variable script
    set code 0
    if {[catch {exec $python $script {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} { error $output }
        set code [lindex $status 2]
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [dict create code $code output $output figures $figures]
}

proc kit_rules::measure {name items} {
    set result [run [draw $name $items]]
    if {[dict get $result code] != 0} {
        error "kit_rules.py exited with [dict get $result code]:\n[dict get $result output]"
    }
    return [dict get $result figures]
}

proc kit_rules::refused {args} {
    set result [run {*}$args]
    if {[dict get $result code] == 0} {
        error "kit_rules.py passed:\n[dict get $result output]"
    }
    if {[dict size [dict get $result figures]] > 0} {
        error "kit_rules.py printed figures on failure:\n[dict get $result output]"
    }
    return [dict get $result output]
}

# compare the LU.b figures, and the worst distance to within 0.02 um
proc kit_rules::latchup {figures violations areas ties worst} {
    foreach {name value} [list lu_b_violations $violations lu_b_areas $areas lu_b_ties $ties] {
        if {[dict get $figures $name] != $value} {
            error "$name is [dict get $figures $name], expected $value"
        }
    }
    set measured [dict get $figures lu_b_worst_um]
    if {$worst eq "inf" || $measured eq "inf"} {
        if {$measured ne $worst} { error "lu_b_worst_um is $measured, expected $worst" }
    } else {
        harness::near $measured $worst 0.02 lu_b_worst_um
    }
}

# compare the wide-line counts of every metal, 0 where not listed
proc kit_rules::wide {figures expected} {
    variable metals
    set total 0
    foreach metal $metals {
        set value [expr {[dict exists $expected $metal] ? [dict get $expected $metal] : 0}]
        if {[dict get $figures wide_space_$metal] != $value} {
            error "wide_space_$metal is [dict get $figures wide_space_$metal], expected $value"
        }
        incr total $value
    }
    if {[dict get $figures wide_space_violations] != $total} {
        error "wide_space_violations is [dict get $figures wide_space_violations], expected $total"
    }
}

# a 1 um substrate tie with its lower left corner at x y
proc kit_rules::tie {x y {cell top}} {
    set box [list $x $y [expr {$x + 1}] [expr {$y + 1}] $cell]
    return [list [list activ {*}$box] [list psd {*}$box]]
}

# the same box on several layers
proc kit_rules::on {metals x1 y1 x2 y2} {
    set items {}
    foreach metal $metals { lappend items [list $metal $x1 $y1 $x2 $y2] }
    return $items
}

# LU.b
harness::check "an N+ area 15 um from a tie passes LU.b" {
    set figures [kit_rules::measure lu_near [list {*}[kit_rules::tie 0 0] {activ 16 0 17 1}]]
    kit_rules::latchup $figures 0 1 1 16.0
}

harness::check "an N+ area 25 um from a tie fails LU.b" {
    set figures [kit_rules::measure lu_far [list {*}[kit_rules::tie 0 0] {activ 26 0 27 1}]]
    kit_rules::latchup $figures 1 1 1 26.0
}

harness::check "a long N+ area fails where its far end passes 20 um" {
    set figures [kit_rules::measure lu_long [list {*}[kit_rules::tie 0 0] {activ 5 0 30 1}]]
    kit_rules::latchup $figures 1 1 1 29.0
}

harness::check "an N+ area inside an N-well is not counted" {
    set items [list {*}[kit_rules::tie 0 0] {activ 26 0 27 1} {nwell 24 -2 30 3}]
    kit_rules::latchup [kit_rules::measure lu_in_well $items] 0 0 1 0.0
}

harness::check "P+ inside an N-well is no tie" {
    set items [list {*}[kit_rules::tie 0 0] {nwell -1 -1 2 2} {*}[kit_rules::tie -25 0] {activ 16 0 17 1}]
    kit_rules::latchup [kit_rules::measure lu_well_tie $items] 1 1 1 41.0
}

harness::check "Activ under nSD without pSD is N+, not a tie" {
    set items {{activ 0 0 1 1} {nsd 0 0 1 1} {activ 16 0 17 1}}
    kit_rules::latchup [kit_rules::measure lu_nsd $items] 2 2 0 inf
}

harness::check "N+ areas placed from a child cell are flattened" {
    set items [list {*}[kit_rules::tie 0 0] {activ 0 0 1 1 leaf} {place leaf 10 0} {place leaf 30 0}]
    kit_rules::latchup [kit_rules::measure lu_child $items] 1 2 1 30.0
}

# Metal1 beside a line wider than 0.3 um
harness::check "a 0.5 um Metal1 line 0.20 um from a neighbour over 2 um fails" {
    set items {{metal1 0 0 0.5 2} {metal1 0.7 0 0.86 2} {metal1 10 0 10.5 2} {metal1 10.7 0 11.2 2}}
    set figures [kit_rules::measure m1_close $items]
    kit_rules::wide $figures {metal1 2}
    if {[dict get $figures wide_lines_metal1] != 3} {
        error "wide_lines_metal1 is [dict get $figures wide_lines_metal1], expected 3"
    }
}

harness::check "the same Metal1 pair 0.25 um apart passes" {
    kit_rules::wide [kit_rules::measure m1_clear {{metal1 0 0 0.5 2} {metal1 0.75 0 0.91 2}}] {}
}

harness::check "a 0.25 um Metal1 line 0.20 um from a neighbour passes" {
    kit_rules::wide [kit_rules::measure m1_narrow {{metal1 0 0 0.25 2} {metal1 0.45 0 0.61 2}}] {}
}

harness::check "a run of 0.8 um beside a wide line passes on Metal1 to Metal5" {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set items [concat [kit_rules::on $metals 0 0 0.5 2] [kit_rules::on $metals 0.7 1.2 0.86 3]]
    kit_rules::wide [kit_rules::measure m1_short $items] {}
}

# Metal2 to Metal5 beside a line wider than 0.39 um
harness::check "a 0.5 um line 0.22 um from a neighbour fails on Metal2 to Metal5, not on Metal1" {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set items [concat [kit_rules::on $metals 0 0 0.5 2] [kit_rules::on $metals 0.72 0 0.88 2]]
    kit_rules::wide [kit_rules::measure mn_close $items] {metal2 1 metal3 1 metal4 1 metal5 1}
}

harness::check "the same pair 0.25 um apart passes on Metal2 to Metal5" {
    set metals {metal2 metal3 metal4 metal5}
    set items [concat [kit_rules::on $metals 0 0 0.5 2] [kit_rules::on $metals 0.75 0 0.91 2]]
    kit_rules::wide [kit_rules::measure mn_clear $items] {}
}

harness::check "a 0.35 um line 0.20 um from a neighbour is wide on Metal1 only" {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set items [concat [kit_rules::on $metals 0 0 0.35 2] [kit_rules::on $metals 0.55 0 0.71 2]]
    kit_rules::wide [kit_rules::measure mn_narrow $items] {metal1 1}
}

# 0.6 um beside a line wider than 10 um over a run above 10 um
harness::check "a 12 um line 0.5 um from a neighbour over 12 um fails" {
    set items [concat [kit_rules::on {metal1 metal3} 0 0 12 12] [kit_rules::on {metal1 metal3} 12.5 0 13 12]]
    kit_rules::wide [kit_rules::measure wide_close $items] {metal1 1 metal3 1}
}

harness::check "the same pair 0.65 um apart passes" {
    set items [concat [kit_rules::on {metal1 metal3} 0 0 12 12] [kit_rules::on {metal1 metal3} 12.65 0 13.15 12]]
    kit_rules::wide [kit_rules::measure wide_clear $items] {}
}

harness::check "an 8 um line 0.5 um from a neighbour passes" {
    set items [concat [kit_rules::on {metal1 metal3} 0 0 8 12] [kit_rules::on {metal1 metal3} 8.5 0 9 12]]
    kit_rules::wide [kit_rules::measure wide_narrow $items] {}
}

harness::check "a 12 um line 0.5 um from a neighbour over 8 um passes" {
    set items [concat [kit_rules::on {metal1 metal3} 0 0 12 12] [kit_rules::on {metal1 metal3} 12.5 0 13 8]]
    kit_rules::wide [kit_rules::measure wide_short $items] {}
}

# TopMetal2 beside a line wider than 5 um over a run above 50 um
harness::check "a 6 um TopMetal2 line 4 um from a neighbour over 60 um fails, on TopMetal2 only" {
    set items [concat [kit_rules::on {topmetal1 topmetal2} 0 0 6 60] [kit_rules::on {topmetal1 topmetal2} 10 0 12 60]]
    kit_rules::wide [kit_rules::measure tm2_close $items] {topmetal2 1}
}

harness::check "the same TopMetal2 pair 5.5 um apart passes" {
    kit_rules::wide [kit_rules::measure tm2_clear {{topmetal2 0 0 6 60} {topmetal2 11.5 0 13.5 60}}] {}
}

harness::check "a 4 um TopMetal2 line 4 um from a neighbour passes" {
    kit_rules::wide [kit_rules::measure tm2_narrow {{topmetal2 0 0 4 60} {topmetal2 8 0 10 60}}] {}
}

harness::check "a 6 um TopMetal2 line 4 um from a neighbour over 40 um passes" {
    kit_rules::wide [kit_rules::measure tm2_short {{topmetal2 0 0 6 60} {topmetal2 10 0 12 40}}] {}
}

# files that can't be measured
harness::check "a missing file fails with no figures" {
    set output [kit_rules::refused [file join $kit_rules::work absent.gds]]
    if {![string match "*no such file*" $output]} { error "unexpected message: $output" }
}

harness::check "a garbled file fails with no figures" {
    set path [file join $kit_rules::work garbled.gds]
    set channel [open $path wb]
    expr {srand(7)}
    for {set index 0} {$index < 4096} {incr index} {
        puts -nonewline $channel [binary format c [expr {int(rand() * 256)}]]
    }
    close $channel
    kit_rules::refused $path
}

harness::check "a truncated GDS fails with no figures" {
    set whole [kit_rules::draw whole [list {*}[kit_rules::tie 0 0] {activ 16 0 17 1} {metal1 0 0 0.5 2}]]
    set channel [open $whole rb]
    set bytes [read $channel]
    close $channel
    set path [file join $kit_rules::work truncated.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    close $channel
    kit_rules::refused $path
}

harness::check "a GDS without a top cell fails" {
    set output [kit_rules::refused [kit_rules::draw empty {}]]
    if {![string match "*no top cell*" $output]} { error "unexpected message: $output" }
}

harness::check "a GDS with two top cells fails" {
    kit_rules::refused [kit_rules::draw two_tops {{metal1 0 0 1 1} {metal1 0 0 1 1 other}}]
}

harness::check "a top cell with nothing on the measured layers fails" {
    kit_rules::refused [kit_rules::draw poly_only {{gatpoly 0 0 1 1}}]
}

harness::check "a good file listed with a missing one prints no figures" {
    kit_rules::refused [file join $kit_rules::work lu_near.gds] [file join $kit_rules::work absent.gds]
}

harness::check "no file at all is refused" {
    kit_rules::refused
}

harness::check "figures are given for each file and in total" {
    set result [kit_rules::run [file join $kit_rules::work lu_far.gds] [file join $kit_rules::work mn_close.gds]]
    set figures [dict get $result figures]
    foreach {name value} {
        lu_far_lu_b_violations 1 mn_close_lu_b_violations 0 lu_b_violations 1
        lu_far_wide_space_violations 0 mn_close_wide_space_violations 4 wide_space_violations 4
        mn_close_wide_space_metal2 1 wide_space_metal2 1 lu_b_areas 1 lu_b_ties 1
    } {
        if {![dict exists $figures $name] || [dict get $figures $name] != $value} {
            error "$name is not $value:\n[dict get $result output]"
        }
    }
    harness::near [dict get $figures lu_b_worst_um] 26.0 0.02 "total lu_b_worst_um"
}

file delete -force $kit_rules::work
