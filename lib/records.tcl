# Model record figures
source [file join [file dirname [info script]] post.tcl]

namespace eval records {}

# read "name = value" lines that ngspice's print writes into a dict, each name once
proc records::read_printed {path} {
    set values [post::read_values $path =]
    dict for {name list} $values {
        if {[llength $list] != 1} {
            error "$path gives $name a second time"
        }
        dict set values $name [lindex $list 0]
    }
    return $values
}

# the values under names, in their order
proc records::pick {values names} {
    set list {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no value of $name was printed"
        }
        lappend list [dict get $values $name]
    }
    return $list
}

# change of y per unit of x between the lowest and the highest x
proc records::slope {points} {
    if {[llength $points] < 2} {
        error "a slope needs two points, not [llength $points]"
    }
    set sorted [lsort -real -index 0 $points]
    lassign [lindex $sorted 0] x1 y1
    lassign [lindex $sorted end] x2 y2
    foreach value [list $x1 $y1 $x2 $y2] {
        if {![post::finite $value]} {
            error "a slope point holds '$value', not a finite number"
        }
    }
    if {$x2 == $x1} {
        error "the slope points all lie at x = $x1"
    }
    return [expr {($y2 - $y1) / ($x2 - $x1)}]
}

# mean step and worst differential nonlinearity of values at codes 0, 1, 2 ...
# The step is the end-to-end span over the number of steps, and the DNL of each
# step is its departure from that mean in steps. The worst keeps its sign.
proc records::steps {values} {
    set count [llength $values]
    if {$count < 3} {
        error "a transfer needs three codes, not $count"
    }
    foreach value $values {
        if {![post::finite $value]} {
            error "a transfer value is '$value', not a finite number"
        }
    }
    set step [expr {([lindex $values end] - [lindex $values 0]) / ($count - 1.0)}]
    if {$step == 0.0} {
        error "the transfer does not move from its first code to its last"
    }
    set worst 0.0
    set where 0
    for {set code 1} {$code < $count} {incr code} {
        set dnl [expr {([lindex $values $code] - [lindex $values [expr {$code - 1}]]) / $step - 1.0}]
        if {abs($dnl) > abs($worst)} {
            set worst $dnl
            set where $code
        }
    }
    return [dict create step $step dnl_lsb $worst dnl_code $where]
}

# complex helpers on {real imaginary} pairs
proc records::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc records::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# loop gain from a voltage and a current injection at one break
# Each voltage row holds Tv = -v(return)/v(injected side), each current row the
# current through the injecting voltage source with 1 A pushed into the break.
# Ti = i / (1 - i), and T = (Tv Ti - 1) / (Tv + Ti + 2).
proc records::double_injection {voltage_rows current_rows} {
    if {[llength $voltage_rows] != [llength $current_rows]} {
        error "the injections have [llength $voltage_rows] and [llength $current_rows] frequencies"
    }
    set rows {}
    foreach voltage $voltage_rows current $current_rows {
        if {[llength $voltage] != 3 || [llength $current] != 3} {
            error "an injection row is not frequency, real and imaginary"
        }
        set frequency [lindex $voltage 0]
        if {abs([lindex $current 0] / $frequency - 1.0) > 1e-6} {
            error "the injections differ in frequency at [format %g $frequency] Hz"
        }
        set tv [lrange $voltage 1 2]
        set branch [lrange $current 1 2]
        set ti [records::divide $branch [list [expr {1.0 - [lindex $branch 0]}] [expr {-[lindex $branch 1]}]]]
        set product [records::multiply $tv $ti]
        set numerator [list [expr {[lindex $product 0] - 1.0}] [lindex $product 1]]
        set denominator [list [expr {[lindex $tv 0] + [lindex $ti 0] + 2.0}] [expr {[lindex $tv 1] + [lindex $ti 1]}]]
        lappend rows [list $frequency {*}[records::divide $numerator $denominator]]
    }
    return $rows
}
