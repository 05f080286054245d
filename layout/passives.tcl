# Kilvane passive layout helpers

set passive_cell {}

# place a generated poly resistor centred on x, y
# Square contacts (bar 0) are drawn because the generator's bar contacts lack the
# 0.05 um of Metal1 around them (SG13G2 layout rules, section 5.15, CntB.h1).
# The heads stay on Metal1 only.
proc resistor {name type w l x y} {
    global passive_cell
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l \
        bar 0 guard 0 vias 0 doports 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name

    # Each head's Metal1 is 0.16 um tall and centred 0.28 um beyond the body.
    dict set passive_cell $name [dict create x $x half [expr {$w / 2.0 - 0.02}] \
        top [expr {$y + $l / 2.0 + 0.28}] bottom [expr {$y - $l / 2.0 - 0.28}]]
}

# find the centre of a resistor's head, top or bottom
proc head {name end} {
    global passive_cell
    set cell [dict get $passive_cell $name]
    return [list [dict get $cell x] [dict get $cell $end]]
}

# strap a resistor's head on Metal1 to a horizontal line at y
proc stub {name end y} {
    lassign [head $name $end] x head_y
    rect metal1 [expr {$x - 0.13}] [expr {min($head_y, $y) - 0.15}] \
        [expr {$x + 0.13}] [expr {max($head_y, $y) + 0.15}]
    via 1 $x $y
    return $x
}

# strap a resistor's head to its net's track
proc strap {name end channel net} {
    set x [stub $name $end [track_y $channel $net]]
    extend_track $channel $net $x
}

# join two resistors' heads through a private Metal2 link at y
proc link {first first_end second second_end y} {
    global track_width
    set half [expr {$track_width / 2.0}]
    set x1 [stub $first $first_end $y]
    set x2 [stub $second $second_end $y]
    rect metal2 [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# join neighbouring heads at one end with a Metal1 bar, widened away from the bodies
proc bar {first second end} {
    global passive_cell
    lassign [head $first $end] x1 y
    lassign [head $second $end] x2
    set half [dict get $passive_cell $first half]
    set outward [expr {$end eq "top" ? 0.4 : -0.4}]
    rect metal1 [expr {min($x1, $x2) - $half}] [expr {min($y - 0.08, $y + $outward)}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y + 0.08, $y + $outward)}]
}

# place a generated MIM capacitor centred on x, y
# Lift the generator's 30 um limit, because the kit allows 5625 um2 of MIM per
# device (SG13G2 layout rules, section 6.11, MIM.g).
proc capacitor {name w l x y} {
    global passive_cell
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l \
        wmax 75 lmax 75 guard 0 doports 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    dict set passive_cell $name [dict create x $x y $y \
        bottom [expr {$y - $l / 2.0 - 0.6}] top [expr {$y + $l / 2.0 + 0.6}] \
        left [expr {$x - $w / 2.0 - 0.6}] right [expr {$x + $w / 2.0 + 0.6}] \
        plate [expr {$y - $l / 2.0 + 0.2}]]
}

# draw via3 to via5 centred on x, y, with pads that meet the metals' least area
proc via_up {level x y} {
    if {$level == 5} {
        box values [snap [expr {$x - 0.31}]]um [snap [expr {$y - 0.31}]]um \
            [snap [expr {$x + 0.31}]]um [snap [expr {$y + 0.31}]]um
    } else {
        box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
            [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    }
    units internal
    sg13g2::via${level}_draw
    units microns
    if {$level < 5} {
        rect metal$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect metal[expr {$level + 1}] [expr {$x - 0.25}] [expr {$y - 0.25}] \
            [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# take a plate down to its net's Metal2 track below the capacitor
# The bottom plate leaves on a Metal5 tab. The top plate leaves on a TopMetal1
# tab and comes down through TopVia1 beside the capacitor.
proc plate_tap {name plate x channel net} {
    global passive_cell trunk_x
    set cell [dict get $passive_cell $name]
    set y [track_y $channel $net]
    if {$plate eq "bottom"} {
        rect metal5 [expr {$x - 0.5}] [expr {$y - 0.31}] [expr {$x + 0.5}] \
            [expr {[dict get $cell bottom] + 0.5}]
    } else {
        rect metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] \
            [expr {[dict get $cell plate] + 1.0}]
        via_up 5 $x $y
    }
    via_up 4 $x $y
    via_up 3 $x $y
    via 2 $x $y
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    extend_track $channel $net $x

    # reach a trunk on the far side too, for a capacitor left of the trunks
    if {[dict exists $trunk_x $net]} {
        extend_track $channel $net [dict get $trunk_x $net]
    }
}
