# Kilvane model: fit, compile and compare with the transistors
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib model_fit.tcl]
source [file join $root lib rejection.tcl]

proc progress {text} {
    puts stderr "model: $text"
}

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# run one deck in the run folder and fail on any ngspice error
proc simulate {folder deck} {
    progress "simulating $deck"
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $deck: see $folder/$log"
    }
    set text [post::read_file $log]
    if {[regexp -line {^.*(Error|error:|failed).*$} $text line]} {
        error "ngspice reported '$line' on $deck"
    }
}

# a file with its project includes written in place, as signoff flattens a deck
proc inline {root path} {
    set lines {}
    foreach line [split [post::read_file $path] \n] {
        if {[regexp {^\s*\.include\s+\$ROOT/(\S+)\s*$} $line -> name]} {
            lappend lines [inline $root [file join $root $name]]
        } else {
            lappend lines [string map [list "\$ROOT" $root] $line]
        }
    }
    return [join $lines \n]
}

proc main {root} {
    set folder [need SIGNOFF_DIR]
    set header [need SIGNOFF_HEADER]
    set netlist [need SIGNOFF_NETLIST]
    set vdd [need SIGNOFF_VDD]
    cd $folder

    # fit the blocks
    set body [post::read_file [file join $root benches model_blocks.sp]]
    set body [join [lrange [split $body \n] 1 end] \n]
    post::write_file blocks.sp "Kilvane model fit\n.include $header\n.include $netlist\n$body"
    simulate $folder blocks.sp
    set values [post::read_values blocks_dc.txt]
    set table [model_fit::read_ac blocks_ac.txt]
    set loads [model_fit::wire_loads [file join $root circuits regulator_core.sp]]
    set parameters [model_fit::parameters $values $table $loads $vdd]
    post::write_file model_card.sp [model_fit::card $parameters kilvane_fit]
    progress "fitted [dict size $parameters] parameters into $folder/model_card.sp"

    # compile the model
    progress "compiling model/kilvane.va"
    if {[catch {exec openvaf --target_cpu generic [file join $root model kilvane.va] \
            -o [file join $folder kilvane.osdi] >& openvaf.log} message]} {
        error "openvaf failed: see $folder/openvaf.log"
    }

    # run the one rejection bench on both
    set deck [post::read_file [file join $root benches psrr.sp]]
    set include ".include \$ROOT/circuits/regulator.sp"
    if {[string first $include $deck] < 0} {
        error "benches/psrr.sp no longer includes the regulator as '$include'"
    }
    set transistors [string map [list $include \
        ".include $header\n.include $netlist\n[inline $root [file join $root circuits regulator.sp]]" \
        "\$ROOT" $root] $deck]
    file mkdir transistors model
    post::write_file transistors/psrr.sp $transistors
    post::write_file model/regulator.sp [string cat \
        "* regulator pins around the fitted model\n" \
        [post::read_file model_card.sp] \
        ".subckt regulator VIN VOUT GND VREF IBIAS VDDL EN RUN PRE_MID PRE_HIGH MIL STROBE SS_BYP\n" \
        "+ T4 T3 T2 T1 T0 CMP LIMIT\n" \
        "nmodel VIN VOUT GND VREF OUT OUT kilvane_fit code=16\n" \
        "rbias IBIAS GND 300k\n" \
        "rcmp CMP GND 1meg\n" \
        "rlimit LIMIT GND 1meg\n" \
        ".ends regulator\n"]
    set model [string map [list $include \
        "[model_fit::parameters_only $header]\n.include $folder/model/regulator.sp" \
        ".control" ".control\npre_osdi $folder/kilvane.osdi" "\$ROOT" $root] $deck]
    post::write_file model/psrr.sp $model
    foreach side {transistors model} {
        cd [file join $folder $side]
        simulate [file join $folder $side] psrr.sp
        set rejection($side) [rejection::at [post::read_rows psrr.txt 3] 100e3]
        progress [format "%s: %.2f dB at 100 kHz" $side $rejection($side)]
    }
    cd $folder

    # print the figures
    puts [format "psrr_model_db = %.4g" $rejection(model)]
    puts [format "psrr_transistors_db = %.4g" $rejection(transistors)]
    puts [format "psrr_delta_db = %.4g" [expr {abs($rejection(model) - $rejection(transistors))}]]
    puts [format "ota_gain_db = %.4g" [expr {20.0 * log10([dict get $parameters gm1] / [dict get $parameters g_out])}]]
    puts [format "gm1_us = %.4g" [expr {[dict get $parameters gm1] * 1e6}]]
    puts [format "trim_step_mv = %.4g" [expr {-[dict get $parameters w0] / [dict get $parameters gm1] * 1e3}]]
}

if {[catch {main $root} message]} {
    puts stderr "model: $message"
    exit 1
}
