# Model parameters from the block benches
source [file join [file dirname [info script]] post.tcl]

namespace eval model_fit {
    # ammeters in the order that the block deck writes them
    variable ammeters {
        vogo vogp voyo voso vphd vpgd vpgg vpdd vpdg vplgd vplgg vbig vbif vbgg vbvg
        vblig vblif vcal vcav vcavin vcao vcbl vcvo vduf vdff vswoo vswff
    }
    variable frequencies {1e3 1e4 1e5 1e6 1e7}
    variable pi 3.14159265358979
    # the wind-up threshold's share of the buffer's ground current
    variable threshold_current 0.5e-6
}

# read the AC table into a dict of ammeter -> frequency -> {real imaginary}
proc model_fit::read_ac {path} {
    variable ammeters
    variable frequencies
    set width [expr {3 * [llength $ammeters]}]
    set rows [post::read_rows $path $width]
    if {[llength $rows] != [llength $frequencies]} {
        error "$path has [llength $rows] frequencies, not [llength $frequencies]"
    }
    set table [dict create]
    foreach row $rows expected $frequencies {
        foreach name $ammeters {
            set row [lassign $row f real imaginary]
            if {abs($f / $expected - 1.0) > 1e-6} {
                error "$path gives $name at $f Hz where $expected Hz was expected"
            }
            dict set table $name $expected [list $real $imaginary]
        }
    }
    return $table
}

# one complex reading, and its parts
proc model_fit::reading {table name frequency} {
    if {![dict exists $table $name $frequency]} {
        error "no reading of $name at $frequency Hz"
    }
    return [dict get $table $name $frequency]
}

proc model_fit::real {table name frequency} {
    return [lindex [model_fit::reading $table $name $frequency] 0]
}

# capacitance from the imaginary part of an admittance
proc model_fit::capacitance {table name frequency} {
    variable pi
    return [expr {[lindex [model_fit::reading $table $name $frequency] 1] / (2.0 * $pi * $frequency)}]
}

# I = k (Vsg - v0)^m through two points of current, gm and Vsg
# gm = m I / (Vsg - v0), so the overdrive at each point is m I / gm.
proc model_fit::power_law {current1 gm1 vsg1 current2 gm2 vsg2} {
    foreach value [list $current1 $gm1 $current2 $gm2] {
        if {$value <= 0.0} {
            error "a power-law point has a current or gm of $value, not positive"
        }
    }
    set spread [expr {$current1 / $gm1 - $current2 / $gm2}]
    if {$spread == 0.0 || $vsg1 == $vsg2} {
        error "the two power-law points are not distinct"
    }
    set m [expr {($vsg1 - $vsg2) / $spread}]
    if {$m <= 0.0} {
        error "the power-law points give an exponent of $m; gm and Vsg do not rise together"
    }
    set overdrive [expr {$m * $current1 / $gm1}]
    set v0 [expr {$vsg1 - $overdrive}]
    set k [expr {$current1 / pow($overdrive, $m)}]
    return [dict create k $k m $m v0 $v0]
}

# the series R and C of an admittance at one frequency
proc model_fit::series_rc {real imaginary frequency} {
    variable pi
    set magnitude [expr {$real * $real + $imaginary * $imaginary}]
    if {$magnitude == 0.0 || $imaginary <= 0.0} {
        error "the admittance $real + j$imaginary has no series capacitance"
    }
    set resistance [expr {$real / $magnitude}]
    set reactance [expr {$imaginary / $magnitude}]
    return [list $resistance [expr {1.0 / (2.0 * $pi * $frequency * $reactance)}]]
}

# the wire loads that the regulator's netlist estimates between blocks
proc model_fit::wire_loads {path} {
    if {![file readable $path]} {
        error "netlist $path is missing"
    }
    set channel [open $path r]
    set loads [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase {^\s*(cw\w+)\s+(\S+)\s+GND\s+([0-9.]+)f\s*$} $line -> name node value]} {
            dict set loads [string toupper $node] [expr {$value * 1e-15}]
        }
    }
    close $channel
    foreach node {GATE_PASS OUT FB VOUT} {
        if {![dict exists $loads $node]} {
            error "no wire load on $node in $path"
        }
    }
    return $loads
}

# every model parameter from the operating points, the AC table and the wire loads
proc model_fit::parameters {values table loads vdd} {
    variable pi
    variable threshold_current
    set dc [dict create]
    foreach name {
        vsg_heavy vsg_light id_heavy id_light isense_heavy isense_light vfollow_heavy
        vfollow_light vgate_heavy vgate_light ota_code0 ota_code1 ota_code2 ota_code4
        ota_code8 ota_code16 ota_code31 ota_high ota_low out_level buffer_supply_heavy
        buffer_supply_light divider_vout
    } {
        dict set dc $name [post::value $values $name]
    }
    dict with dc {}
    set p [dict create]

    # error amplifier
    set gm1 [model_fit::real $table vogo 1e3]
    if {$gm1 <= 0.0} {
        error "the amplifier's transconductance is $gm1, not positive"
    }
    lassign [model_fit::reading $table vogo 1e6] real imaginary
    if {$imaginary >= 0.0} {
        error "the amplifier's transconductance shows no lag at 1 MHz"
    }
    dict set p gm1 $gm1
    dict set p f_amp [expr {1e6 * $real / -$imaginary}]
    dict set p i_max [expr {($ota_high - $ota_low) / 2.0}]
    set g_out [expr {-[model_fit::real $table voyo 1e3]}]
    dict set p g_out $g_out
    dict set p c_out [expr {-[model_fit::capacitance $table voyo 1e5]}]
    dict set p c_in [expr {-[model_fit::capacitance $table vogp 1e5]}]

    # supply share: a conductance rolling off through one pole, from its real parts at
    # 1 kHz and 100 kHz, and a capacitance from the rest of the imaginary part at 100 kHz
    set low [model_fit::real $table voso 1e3]
    lassign [model_fit::reading $table voso 1e5] real imaginary
    if {$low > 0.0 && $real > 0.0 && $real < $low} {
        set ratio [expr {$low / $real}]
        set pole [expr {sqrt((1e10 - $ratio * 1e6) / ($ratio - 1.0))}]
        set g_supply [expr {$low * (1.0 + 1e6 / ($pole * $pole))}]
        set f_supply $pole
        set lag [expr {-$g_supply * (1e5 / $pole) / (1.0 + 1e10 / ($pole * $pole))}]
    } else {
        set g_supply $low
        set f_supply 1e9
        set lag 0.0
    }
    dict set p g_supply $g_supply
    dict set p f_supply $f_supply
    dict set p c_supply [expr {($imaginary - $lag) / (2.0 * $pi * 1e5)}]

    # offset and bit weights, less the conductances' current at the measured OUT
    set held [expr {$g_supply * ($vdd - $out_level) - ($g_out - $g_supply) * $out_level}]
    dict set p i_code0 [expr {$ota_code0 - $held}]
    foreach bit {0 1 2 3 4} code {ota_code1 ota_code2 ota_code4 ota_code8 ota_code16} {
        dict set p w$bit [expr {[set $code] - $ota_code0}]
    }

    # compensation
    dict set p r_lag [expr {1.0 / [model_fit::real $table vcal 1e3]}]
    dict set p c_lag [model_fit::capacitance $table vcbl 1e3]
    lassign [model_fit::reading $table vcav 1e6] vout_real vout_imaginary
    lassign [model_fit::reading $table vcavin 1e6] vin_real vin_imaginary
    lassign [model_fit::series_rc [expr {$vout_real + $vin_real}] \
        [expr {$vout_imaginary + $vin_imaginary}] 1e6] r_zero -
    set c_vout [model_fit::capacitance $table vcav 1e3]
    set c_vin [model_fit::capacitance $table vcavin 1e3]
    dict set p r_zero $r_zero
    dict set p c_miller_vout $c_vout
    dict set p c_miller_vin $c_vin
    set c_total [expr {-[model_fit::capacitance $table vcao 1e5]}]
    set c_branches [expr {[model_fit::capacitance $table vcal 1e5] \
        + [model_fit::capacitance $table vcav 1e5] + [model_fit::capacitance $table vcavin 1e5]}]
    set c_switches [expr {-[model_fit::capacitance $table vswoo 1e5]}]
    dict set p c_node [expr {$c_total - $c_branches + $c_switches + [dict get $loads OUT]}]

    # pass device
    set gm_heavy [expr {-[model_fit::real $table vpgd 1e3]}]
    set gm_light [expr {-[model_fit::real $table vplgd 1e3]}]
    set law [model_fit::power_law $id_heavy $gm_heavy $vsg_heavy $id_light $gm_light $vsg_light]
    dict set p k_pass [dict get $law k]
    dict set p m_pass [dict get $law m]
    dict set p v0_pass [dict get $law v0]
    set gds [expr {-[model_fit::real $table vpdd 1e3]}]
    dict set p lambda [expr {$gds / $id_heavy}]
    dict set p vsd_fit [expr {$vdd - $divider_vout}]
    dict set p sense_ratio [expr {$id_heavy / $isense_heavy}]
    set c_gg [expr {-[model_fit::capacitance $table vpgg 1e5]}]
    set c_gd [model_fit::capacitance $table vpdg 1e5]
    dict set p c_gd $c_gd
    dict set p c_gs [expr {$c_gg - $c_gd}]
    dict set p c_db [expr {-[model_fit::capacitance $table vpdd 1e5] - $c_gd + [dict get $loads VOUT]}]

    # buffer: follower currents from the supply pin, less the sense mirror's diode and the threshold
    set follow_heavy [expr {$buffer_supply_heavy - $isense_heavy - $threshold_current}]
    set follow_light [expr {$buffer_supply_light - $isense_light - $threshold_current}]
    set gm_follow_heavy [model_fit::real $table vbig 1e3]
    set gm_follow_light [model_fit::real $table vblig 1e3]
    set law [model_fit::power_law $follow_heavy $gm_follow_heavy \
        [expr {$vgate_heavy - $vfollow_heavy}] $follow_light $gm_follow_light \
        [expr {$vgate_light - $vfollow_light}]]
    dict set p k_follow [dict get $law k]
    dict set p m_follow [dict get $law m]
    dict set p v0_follow [dict get $law v0]
    set g_source [model_fit::real $table vbvg 1e3]
    dict set p g_source $g_source
    dict set p vsg_fit $vsg_heavy
    set mirror [expr {($follow_heavy - $follow_light + $g_source * ($vsg_light - $vsg_heavy)) \
        / ($isense_heavy - $isense_light)}]
    dict set p mirror $mirror
    dict set p i_fixed [expr {$follow_heavy - $mirror * $isense_heavy}]
    dict set p g_follow_out [expr {-[model_fit::real $table vbgg 1e3] - $gm_follow_heavy - $g_source}]
    dict set p vgate_fit $vgate_heavy
    set c_follow [expr {-[model_fit::capacitance $table vbif 1e5]}]
    dict set p c_follow $c_follow
    dict set p c_gate [expr {-[model_fit::capacitance $table vbgg 1e5] - $c_follow \
        + [dict get $loads GATE_PASS]}]

    # divider, with the switches and wiring on FB
    set g_upper [model_fit::real $table vduf 1e3]
    set g_fb [expr {-[model_fit::real $table vdff 1e3]}]
    if {$g_upper <= 0.0 || $g_fb <= $g_upper} {
        error "the divider's conductances $g_upper and $g_fb do not make a divider"
    }
    dict set p r_upper [expr {1.0 / $g_upper}]
    dict set p r_lower [expr {1.0 / ($g_fb - $g_upper)}]
    set c_ff [model_fit::capacitance $table vduf 1e5]
    dict set p c_ff $c_ff
    dict set p c_fb [expr {-[model_fit::capacitance $table vdff 1e5] - $c_ff \
        - [model_fit::capacitance $table vswff 1e5] + [dict get $loads FB]}]

    return $p
}

# only the corner's parameters and temperature from a signoff header, for a model deck
proc model_fit::parameters_only {header} {
    set lines {}
    foreach line [split [post::read_file $header] \n] {
        if {[regexp -nocase {^\s*\.(param|temp)\s} $line]} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "$header holds no .param or .temp line"
    }
    return [join $lines \n]
}

# the model card
proc model_fit::card {parameters name} {
    set card ".model $name kilvane"
    dict for {key value} $parameters {
        append card [format "\n+ %s=%.6g" $key $value]
    }
    return "$card\n"
}
