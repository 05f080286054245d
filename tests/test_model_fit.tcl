# Model fitting tests
set model_fit_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $model_fit_root lib model_fit.tcl]

# build an AC table from admittance functions of frequency
proc synthetic_table {admittances} {
    set table [dict create]
    foreach name $::model_fit::ammeters {
        foreach f $::model_fit::frequencies {
            dict set table $name $f {0.0 0.0}
        }
    }
    dict for {name script} $admittances {
        foreach f $::model_fit::frequencies {
            dict set table $name $f [apply [list f $script] $f]
        }
    }
    return $table
}

# admittance of R in series with C, as {real imaginary}
proc series_admittance {r c f} {
    set x [expr {-1.0 / (2.0 * acos(-1) * $f * $c)}]
    set m [expr {$r * $r + $x * $x}]
    return [list [expr {$r / $m}] [expr {-$x / $m}]]
}

# operating points of a plausible regulator at tt
proc synthetic_values {} {
    set values [dict create]
    foreach {name value} {
        vsg_heavy 0.855 vsg_light 0.490 id_heavy 10.02e-3 id_light 35e-6
        isense_heavy 105e-6 isense_light 0.42e-6 vfollow_heavy 1.46 vfollow_light 2.08
        vgate_heavy 2.445 vgate_light 2.81 ota_code0 0.85e-6 ota_code1 0.794e-6
        ota_code2 0.738e-6 ota_code4 0.626e-6 ota_code8 0.402e-6 ota_code16 -0.046e-6
        ota_code31 -0.88e-6 ota_high 3.6e-6 ota_low -3.6e-6 out_level 1.46
        buffer_supply_heavy 232e-6 buffer_supply_light 25e-6 divider_vout 2.5003
    } {
        dict set values $name [list $value]
    }
    return $values
}

# a table of the tt block readings with known elements
proc known_table {} {
    set pi [expr {acos(-1)}]
    return [synthetic_table [dict create \
        vogo {list [expr {45e-6 / (1.0 + ($f / 40e6) ** 2)}] [expr {-45e-6 * ($f / 40e6) / (1.0 + ($f / 40e6) ** 2)}]} \
        vogp {list 0.0 [expr {-2.0 * acos(-1) * $f * 0.12e-12}]} \
        voyo {list -0.7e-9 [expr {-2.0 * acos(-1) * $f * 15e-15}]} \
        voso {list [expr {0.9e-9 / (1.0 + ($f / 20e3) ** 2)}] [expr {-0.9e-9 * ($f / 20e3) / (1.0 + ($f / 20e3) ** 2) + 2.0 * acos(-1) * $f * 9e-15}]} \
        vpgd {list -73e-3 0.0} \
        vplgd {list -0.88e-3 0.0} \
        vpgg {list 0.0 [expr {-2.0 * acos(-1) * $f * 9e-12}]} \
        vpdg {list 0.0 [expr {2.0 * acos(-1) * $f * 0.85e-12}]} \
        vpdd {list -0.45e-3 [expr {-2.0 * acos(-1) * $f * 5.1e-12}]} \
        vbig {list 0.64e-3 0.0} \
        vblig {list 0.22e-3 0.0} \
        vbif {list 0.0 [expr {-2.0 * acos(-1) * $f * 34e-15}]} \
        vbgg {list -0.65e-3 [expr {-2.0 * acos(-1) * $f * 112e-15}]} \
        vbvg {list 7e-6 0.0} \
        vcal {list [expr {1.0 / 285e3}] 0.0} \
        vcav {lmap part [series_admittance 150e3 0.86e-12 $f] {expr {$part / 2.0}}} \
        vcavin {lmap part [series_admittance 150e3 0.86e-12 $f] {expr {$part / 2.0}}} \
        vcao {lassign [series_admittance 150e3 0.86e-12 $f] r i; list [expr {-$r - 1.0 / 285e3}] [expr {-$i - 2.0 * acos(-1) * $f * 30e-15}]} \
        vcbl {list 0.0 [expr {2.0 * acos(-1) * $f * 40e-12}]} \
        vduf {list [expr {1.0 / 49.6e3}] [expr {2.0 * acos(-1) * $f * 1.94e-12}]} \
        vdff {list [expr {-1.0 / 49.6e3 - 1.0 / 51.2e3}] [expr {-2.0 * acos(-1) * $f * 2.24e-12}]} \
        vswoo {list 0.0 [expr {-2.0 * acos(-1) * $f * 3e-15}]} \
        vswff {list 0.0 [expr {-2.0 * acos(-1) * $f * 22e-15}]}]]
}

set loads [dict create GATE_PASS 75e-15 OUT 12e-15 FB 22e-15 VOUT 200e-15]

harness::check "a power law is recovered from two of its own points" {
    set k 0.12; set m 3.7; set v0 0.34
    foreach vsg {0.86 0.49} {
        lappend points [expr {$k * pow($vsg - $v0, $m)}] [expr {$m * $k * pow($vsg - $v0, $m - 1)}] $vsg
    }
    set law [model_fit::power_law {*}$points]
    harness::near [dict get $law m] $m 1e-9 exponent
    harness::near [dict get $law v0] $v0 1e-9 "knee voltage"
    harness::near [dict get $law k] $k 1e-9 "scale"
}

harness::check "a power law is the same from its points in either order" {
    set law1 [model_fit::power_law 10e-3 73e-3 0.855 35e-6 0.88e-3 0.49]
    set law2 [model_fit::power_law 35e-6 0.88e-3 0.49 10e-3 73e-3 0.855]
    harness::near [dict get $law1 m] [dict get $law2 m] 1e-9 exponent
    harness::near [dict get $law1 v0] [dict get $law2 v0] 1e-9 "knee voltage"
}

harness::check "a power law refuses a negative gm and a falling gm" {
    harness::fails {model_fit::power_law 10e-3 -73e-3 0.855 35e-6 0.88e-3 0.49} "*not positive*"
    harness::fails {model_fit::power_law 10e-3 73e-3 0.855 35e-6 0.1e-3 0.49} "*exponent*"
}

harness::check "a series RC is recovered from its admittance" {
    lassign [series_admittance 150e3 0.86e-12 1e6] real imaginary
    lassign [model_fit::series_rc $real $imaginary 1e6] r c
    harness::near $r 150e3 1e-3 resistance
    harness::near $c 0.86e-12 1e-18 capacitance
}

harness::check "the known blocks give back their elements" {
    set p [model_fit::parameters [synthetic_values] [known_table] $loads 3.3]
    harness::near [dict get $p gm1] 45e-6 1e-9 gm1
    harness::near [expr {[dict get $p f_amp] / 40e6}] 1.0 1e-6 "second pole"
    harness::near [dict get $p g_out] 0.7e-9 1e-15 "output conductance"
    harness::near [dict get $p c_out] 15e-15 1e-19 "output capacitance"
    harness::near [expr {[dict get $p f_supply] / 20e3}] 1.0 1e-6 "supply roll-off"
    harness::near [dict get $p c_supply] 9e-15 1e-19 "supply capacitance"
    harness::near [dict get $p r_lag] 285e3 1e-3 Rp
    harness::near [dict get $p c_lag] 40e-12 1e-17 Cp
    harness::near [dict get $p r_zero] 150e3 1e-3 Rz
    harness::near [dict get $p c_miller_vout] 0.43e-12 1e-18 "Cc to VOUT"
    harness::near [dict get $p c_node] [expr {30e-15 + 3e-15 + 12e-15}] 1e-19 "OUT node"
    harness::near [dict get $p c_gd] 0.85e-12 1e-18 Cgd
    harness::near [dict get $p c_gs] 8.15e-12 1e-18 Cgs
    harness::near [dict get $p lambda] [expr {0.45e-3 / 10.02e-3}] 1e-9 lambda
    harness::near [dict get $p r_upper] 49.6e3 1e-3 "upper string"
    harness::near [dict get $p r_lower] 51.2e3 1e-3 "lower string"
    harness::near [dict get $p c_ff] 1.94e-12 1e-18 Cff
    harness::near [dict get $p c_gate] [expr {112e-15 - 34e-15 + 75e-15}] 1e-19 "gate node"
    harness::near [dict get $p w4] [expr {-0.046e-6 - 0.85e-6}] 1e-12 "MSB weight"
    harness::near [dict get $p w0] [expr {0.794e-6 - 0.85e-6}] 1e-12 "LSB weight"
}

harness::check "the offset current is referred to the output's own conductances" {
    set p [model_fit::parameters [synthetic_values] [known_table] $loads 3.3]
    set held [expr {0.9e-9 * (3.3 - 1.46) - (0.7e-9 - 0.9e-9) * 1.46}]
    harness::near [dict get $p i_code0] [expr {0.85e-6 - $held}] 1e-13 "code 0 current"
}

harness::check "a doubled transconductance doubles gm1 and nothing else" {
    set table [known_table]
    foreach f $::model_fit::frequencies {
        lassign [dict get $table vogo $f] real imaginary
        dict set table vogo $f [list [expr {2.0 * $real}] [expr {2.0 * $imaginary}]]
    }
    set p [model_fit::parameters [synthetic_values] $table $loads 3.3]
    harness::near [dict get $p gm1] 90e-6 1e-9 gm1
    harness::near [dict get $p r_lag] 285e3 1e-3 Rp
}

harness::check "a missing operating point fails" {
    set values [synthetic_values]
    dict unset values id_heavy
    harness::fails {model_fit::parameters $values [known_table] $loads 3.3} "*id_heavy*"
}

harness::check "an amplifier of the wrong sign fails" {
    set table [known_table]
    foreach f $::model_fit::frequencies {
        lassign [dict get $table vogo $f] real imaginary
        dict set table vogo $f [list [expr {-$real}] [expr {-$imaginary}]]
    }
    harness::fails {model_fit::parameters [synthetic_values] $table $loads 3.3} "*not positive*"
}

harness::check "an AC table with a missing column or a garbled value fails" {
    set width [expr {3 * [llength $::model_fit::ammeters]}]
    set rows {}
    foreach f $::model_fit::frequencies {
        set row [list]
        foreach name $::model_fit::ammeters { lappend row $f 1e-6 1e-9 }
        lappend rows $row
    }
    set good [harness::table $rows]
    set table [model_fit::read_ac $good]
    harness::near [lindex [dict get $table vcal 1e5] 0] 1e-6 1e-12 reading
    set short [harness::table [lmap row $rows {lrange $row 0 end-1}]]
    harness::fails {model_fit::read_ac $short} "*fields*"
    set garbled [harness::table [lmap row $rows {lreplace $row 4 4 nan}]]
    harness::fails {model_fit::read_ac $garbled} "*finite*"
    set shifted [harness::table [lmap row $rows {lreplace $row 3 3 2e3}]]
    harness::fails {model_fit::read_ac $shifted} "*Hz*"
    harness::fails {model_fit::read_ac /nonexistent/blocks_ac.txt} "*missing*"
}

harness::check "the wire loads are read from the regulator's netlist" {
    set loads [model_fit::wire_loads [file join $model_fit_root circuits regulator_core.sp]]
    harness::near [dict get $loads GATE_PASS] 75e-15 1e-20 "gate wire"
    harness::near [dict get $loads OUT] 12e-15 1e-20 "OUT wire"
    set empty [harness::table {{1 2} {3 4}}]
    harness::fails {model_fit::wire_loads $empty} "*no wire load*"
}
