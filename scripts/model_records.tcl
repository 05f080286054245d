# Kilvane model records
# usage: tclsh scripts/model_records.tcl
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib records.tcl]
source [file join $root lib loopgain.tcl]
source [file join $root lib rejection.tcl]
source [file join $root lib model_fit.tcl]

set corners {tt ss_cold ff_hot}
set loop_loads {10e-6 30e-6 100e-6 300e-6 1e-3 3e-3 10e-3}
set decades {10 100 1e3 1e4 1e5 1e6 1e7}
set line_supplies {2.9 3.3 3.6}
set line_loads {10e-6 10e-3}
set load_points 31
set fit_jobs 2
set notes {}

proc progress {text} {
    puts "records: $text"
    flush stdout
}

# last non-empty lines of a log, joined for a table cell
proc tail {path {count 2}} {
    if {![file readable $path]} { return "no log at $path" }
    set lines {}
    foreach line [split [post::read_file $path] \n] {
        if {[string trim $line] ne ""} { lappend lines [string trim $line] }
    }
    return [join [lrange $lines end-[expr {$count - 1}] end] " / "]
}

# load in engineering units for labels
proc current_label {amperes} {
    if {$amperes >= 1e-3} { return [format "%g mA" [expr {$amperes * 1e3}]] }
    return [format "%g uA" [expr {$amperes * 1e6}]]
}

proc frequency_label {hertz} {
    if {$hertz >= 1e6} { return [format "%g MHz" [expr {$hertz / 1e6}]] }
    if {$hertz >= 1e3} { return [format "%g kHz" [expr {$hertz / 1e3}]] }
    return [format "%g Hz" $hertz]
}

# check that the layouts the fit extracts are built and current
proc check_layouts {root} {
    foreach cell {ota trim_dac} {
        set gds [file join $root build layout $cell.gds]
        set source [file join $root layout $cell.tcl]
        if {![file exists $gds]} {
            error "$gds is missing; run make layout first"
        }
        if {[file mtime $source] > [file mtime $gds]} {
            error "$gds is older than layout/$cell.tcl; run make layout first"
        }
    }
}

# fit the model at every corner, two signoff runs at a time
# Each run has its own --out folder, because signoff must never share one.
proc fit_all {root corners jobs} {
    set ::fits [dict create]
    set ::queue $corners
    set ::running 0
    while {[llength $::queue] > 0 || $::running > 0} {
        while {$::running < $jobs && [llength $::queue] > 0} {
            set ::queue [lassign $::queue corner]
            fit_start $root $corner
        }
        if {$::running > 0} { vwait ::running }
    }
    return $::fits
}

proc fit_start {root corner} {
    set out [file join $root build records $corner]
    file delete -force $out
    file mkdir [file join $root build records]
    set log [file join $root build records $corner.fit.log]
    set command [list signoff sim signoff/kilvane.toml model --corner $corner --samples 0 --out $out]
    progress "fitting at $corner: [join $command]"
    close [open $log w]
    dict set ::fits $corner folder [file join $out spec model $corner]
    dict set ::fits $corner start [clock milliseconds]
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        dict set ::fits $corner error "signoff did not start ($channel)"
        progress "fit at $corner did not start: $channel"
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list fit_done $root $corner $channel $log]
    incr ::running
}

proc fit_done {root corner channel log} {
    set text [read $channel]
    set output [open $log a]
    puts -nonewline $output $text
    close $output
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    set seconds [expr {([clock milliseconds] - [dict get $::fits $corner start]) / 1000.0}]
    dict set ::fits $corner seconds $seconds
    dict set ::fits $corner log $log
    dict set ::fits $corner error ""
    if {$failed} {
        dict set ::fits $corner error "signoff sim exited with an error ([tail $log])"
    }
    dict set ::fits $corner summary ""
    foreach line [split [post::read_file $log] \n] {
        if {[regexp "^model $corner: (.*)$" $line -> figures]} {
            dict set ::fits $corner summary $figures
        }
    }
    progress [format "fit at %s done in %.0f s%s" $corner $seconds [expr {$failed ? ", with an error" : ""}]]
    incr ::running -1
}

# one setting of the corner's header, such as vdd or the temperature
proc corner_setting {header name} {
    set text [post::read_file $header]
    if {$name eq "temp"} {
        set pattern {(?mi)^\s*\.temp\s+(\S+)}
    } else {
        set pattern "(?mi)^\\s*\\.param\\s+${name}\\s*=\\s*(\\S+)"
    }
    if {![regexp $pattern $text -> value]} {
        error "$header does not set $name"
    }
    return $value
}

# a regulator around the fitted model with the benches' capacitor and load
proc regulator {name supply code load {split 0}} {
    set out OUT$name
    set follow [expr {$split ? "FOLLOW$name" : $out}]
    return [join [list \
        "n$name $supply VOUT$name 0 VREF $out $follow kilvane_fit code=$code" \
        "cout$name VOUT$name COUT$name 10n" \
        "resr$name COUT$name 0 10m" \
        "bload$name VOUT$name 0 i = $load * tanh(v(VOUT$name) / 50m)"] \n]
}

# a model deck with the corner's settings, the fitted card and the reference
proc model_deck {title fit body control} {
    set folder [dict get $fit folder]
    return [join [list \
        $title \
        [model_fit::parameters_only [file join $folder header.spice]] \
        ".include [file join $folder model_card.sp]" \
        "" \
        "* reference" \
        "vref VREFS 0 1.27" \
        "rref VREFS VREF 1k" \
        "" \
        $body \
        "" \
        ".control" \
        "pre_osdi [file join $folder kilvane.osdi]" \
        "set num_threads=1" \
        "set numdgt=10" \
        $control \
        ".endc" \
        ".end" ""] \n]
}

# run one deck and fail on any ngspice error
# The deck runs in its own folder, where no .spiceinit loads the kit's models.
proc simulate {folder name text} {
    post::write_file [file join $folder $name.sp] $text
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name.sp ([tail $log])"
    }

    # keep warnings that ngspice recovered from, fail on the rest
    foreach line [split [post::read_file $log] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^warning|stepping failed} $line]} {
            lappend ::notes [list $::corner $name.sp $line]
        } elseif {[regexp -nocase {error|aborted|too small} $line]} {
            error "ngspice reported '$line' on $name.sp"
        }
    }
}

# set every code on its own regulator at 10 mA
proc record_trim {fit folder} {
    set body [list "vin VIN 0 {vdd}"]
    set names {}
    for {set code 0} {$code < 32} {incr code} {
        lappend body [regulator $code VIN $code 10m]
        lappend names v(vout$code)
    }
    set deck [model_deck "Kilvane model trim transfer at 10 mA" $fit [join $body \n] \
        "op\nprint [join $names] > trim_values.txt"]
    simulate $folder trim $deck
    set vout [records::pick [records::read_printed [file join $folder trim_values.txt]] $names]

    set middle [lindex $vout 16]
    set output {}
    set input {}
    foreach value $vout {
        lappend output [expr {($value - $middle) * 1e3}]
        lappend input [expr {($value - $middle) * 1e3 * 32.0 / 63.0}]
    }
    set steps [records::steps $input]
    return [dict create vout16 $middle output $output input $input \
        step_input [dict get $steps step] step_output [expr {[dict get $steps step] * 63.0 / 32.0}] \
        dnl [dict get $steps dnl_lsb] dnl_code [dict get $steps dnl_code]]
}

# ripple VIN under a heavy and a light regulator
proc record_rejection {fit folder} {
    set body [join [list "vin VIN 0 dc {vdd} ac 1" [regulator heavy VIN 16 10m] [regulator light VIN 16 10u]] \n]
    set control "op\nac dec 20 10 10meg\nwrdata rejection_heavy.txt v(VOUTheavy)\nwrdata rejection_light.txt v(VOUTlight)"
    simulate $folder rejection [model_deck "Kilvane model supply rejection" $fit $body $control]
    set result [dict create]
    foreach side {heavy light} {
        set rows [post::read_rows [file join $folder rejection_$side.txt] 3]
        dict set result $side rows $rows
        foreach frequency $::decades {
            dict set result $side $frequency [rejection_near $rows $frequency]
        }
    }
    return $result
}

# rejection at a frequency
# Take the table's own frequency when it lies within rounding, because the sweep's
# last point can fall just short of 10 MHz.
proc rejection_near {rows frequency} {
    foreach row $rows {
        if {abs([lindex $row 0] / $frequency - 1.0) < 1e-6} {
            set frequency [lindex $row 0]
            break
        }
    }
    return [rejection::at $rows $frequency]
}

# take VOUT at three supplies and two loads
proc record_line {fit folder} {
    set body {}
    set names {}
    foreach supply $::line_supplies {
        set tag [string map {. p} $supply]
        lappend body "vin$tag VIN$tag 0 $supply"
        foreach load $::line_loads {
            set name ${tag}_[expr {$load < 1e-3 ? "light" : "heavy"}]
            lappend body [regulator $name VIN$tag 16 $load]
            lappend names v(vout$name)
        }
    }
    simulate $folder line [model_deck "Kilvane model line regulation" $fit [join $body \n] \
        "op\nprint [join $names] > line_values.txt"]
    set values [records::read_printed [file join $folder line_values.txt]]
    set result [dict create]
    foreach load $::line_loads {
        set side [expr {$load < 1e-3 ? "light" : "heavy"}]
        set points {}
        foreach supply $::line_supplies {
            set tag [string map {. p} $supply]
            set vout [records::pick $values [list v(vout${tag}_$side)]]
            dict set result $side $supply $vout
            lappend points [list $supply [expr {$vout * 1e3}]]
        }
        dict set result $side slope [records::slope $points]
    }
    return $result
}

# take VOUT at ten loads a decade from 10 uA to 10 mA
proc record_load {fit folder} {
    set body [list "vin VIN 0 {vdd}"]
    set names {}
    set loads {}
    for {set index 0} {$index < $::load_points} {incr index} {
        set load [format %.6g [expr {10e-6 * 10.0 ** ($index / 10.0)}]]
        lappend loads $load
        lappend body [regulator $index VIN 16 $load]
        lappend names v(vout$index)
    }
    simulate $folder load [model_deck "Kilvane model load regulation" $fit [join $body \n] \
        "op\nprint [join $names] > load_values.txt"]
    set vout [records::pick [records::read_printed [file join $folder load_values.txt]] $names]
    set points {}
    foreach load $loads value $vout {
        lappend points [list [expr {$load * 1e3}] [expr {$value * 1e3}]]
    }
    return [dict create loads $loads vout $vout \
        change_mv [expr {([lindex $vout end] - [lindex $vout 0]) * 1e3}] \
        slope [records::slope $points]]
}

# open the loop between OUT and FOLLOW at one load and inject twice
proc record_loop {fit folder load} {
    set tag [string map {" " "" . p} [current_label $load]]
    set body [join [list \
        "vin VIN 0 {vdd}" \
        [regulator dut VIN 16 $load 1] \
        "vinj FOLLOWdut OUTdut dc 0 ac {out_voltage}" \
        "iinj 0 FOLLOWdut dc 0 ac {out_current}" \
        ".param out_voltage=1 out_current=0"] \n]
    set control [join [list \
        "op" \
        "ac dec 20 10 100meg" \
        "let tv = -v(OUTdut)/v(FOLLOWdut)" \
        "wrdata loop_${tag}_voltage.txt tv" \
        "alterparam out_voltage=0" \
        "alterparam out_current=1" \
        "reset" \
        "ac dec 20 10 100meg" \
        "wrdata loop_${tag}_current.txt i(vinj)"] \n]
    simulate $folder loop_$tag [model_deck "Kilvane model loop gain at [current_label $load]" $fit $body $control]
    set rows [records::double_injection \
        [post::read_rows [file join $folder loop_${tag}_voltage.txt] 3] \
        [post::read_rows [file join $folder loop_${tag}_current.txt] 3]]
    return [loopgain::margins $rows]
}

# run every record at one corner, keeping each failure with its reason
proc run_records {fit corner} {
    set ::corner $corner
    set folder [file join [file dirname [dict get $fit folder]] records]
    file delete -force $folder
    file mkdir $folder
    set results [dict create]
    set failures {}
    foreach record {trim rejection line load} {
        progress "$record at $corner"
        if {[catch {record_$record $fit $folder} result]} {
            lappend failures [list $record $result]
            progress "$record at $corner failed: $result"
        } else {
            dict set results $record $result
        }
    }
    foreach load $::loop_loads {
        progress "loop gain at $corner, [current_label $load]"
        if {[catch {record_loop $fit $folder $load} result]} {
            lappend failures [list "loop gain at [current_label $load]" $result]
            progress "loop gain at $corner, [current_label $load] failed: $result"
        } else {
            dict set results loop $load $result
        }
    }
    return [list $results $failures]
}

# a figure of a corner's record, or "failed"
proc cell {results corner keys format {scale 1.0}} {
    if {![dict exists $results $corner {*}$keys]} { return "failed" }
    return [format $format [expr {[dict get $results $corner {*}$keys] * $scale}]]
}

proc table {channel header rows} {
    puts $channel ".. list-table::"
    puts $channel "   :header-rows: 1"
    puts $channel ""
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach item $row {
            puts $channel [expr {$first ? "   * - $item" : "     - $item"}]
            set first 0
        }
    }
    puts $channel ""
}

proc heading {channel text {mark -}} {
    puts $channel $text
    puts $channel [string repeat $mark [string length $text]]
    puts $channel ""
}

# draw one figure with a line for each corner from its data file
proc plot {folder png title xlabel ylabel xformat files} {
    set lines {}
    foreach {corner data} $files {
        lappend lines "\"$data\" using 1:2 with linespoints pointsize 0.5 title \"$corner\""
    }
    if {[llength $lines] == 0} {
        error "no corner has data for $png"
    }
    set script [file join $folder [file rootname [file tail $png]].gp]
    post::write_file $script [join [list \
        "set terminal pngcairo noenhanced size 800,450 font \",10\"" \
        "set output \"$png\"" \
        "set title \"$title\"" \
        "set grid" \
        "set autoscale xfix" \
        "set key outside right top" \
        "set xlabel \"$xlabel\"" \
        "set ylabel \"$ylabel\"" \
        [expr {$xformat ne "" ? "set logscale x\nset format x \"$xformat\"" : ""}] \
        "plot [join $lines ", "]" ""] \n]
    exec gnuplot $script
    progress "wrote $png"
}

proc draw_figures {root results corners run} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (apt-get install gnuplot-nox)"
    }
    set folder [file join $root build records plot]
    file mkdir $folder
    foreach {png record title xlabel ylabel xformat} {
        model_trim_transfer.png trim "shift of VOUT from code 16 at 10 mA" "trim code" "mV at VOUT" ""
        model_load_regulation.png load "VOUT against load" "load" "VOUT (V)" "%.0s %cA"
        model_rejection.png rejection "supply rejection at 10 mA" "frequency" "rejection (dB)" "%.0s %cHz"
    } {
        set files {}
        foreach corner $corners {
            if {![dict exists $results $corner $record]} continue
            set data [file join $folder ${record}_$corner.dat]
            set channel [open $data w]
            switch $record {
                trim {
                    set code 0
                    foreach value [dict get $results $corner trim output] {
                        puts $channel "$code $value"
                        incr code
                    }
                }
                load {
                    foreach load [dict get $results $corner load loads] value [dict get $results $corner load vout] {
                        puts $channel "$load $value"
                    }
                }
                rejection {
                    foreach row [dict get $results $corner rejection heavy rows] {
                        lassign $row frequency real imaginary
                        puts $channel "$frequency [expr {-20.0 * log10(hypot($real, $imaginary))}]"
                    }
                }
            }
            close $channel
            lappend files $corner $data
        }
        plot $folder [file join $root doc $png] "$title, fitted model, $run" $xlabel $ylabel $xformat $files
    }
}

# write the document from every corner's results and failures
proc write_document {path root results failures fits corners run seconds} {
    set channel [open $path w]
    puts $channel ".. Generated by scripts/model_records.tcl (make model-records), $run."
    puts $channel ".. Edit the script, not this file."
    puts $channel ""
    heading $channel "Model records" =
    puts $channel "These records come from the Verilog-A model (model/kilvane.va) fitted at each corner,"
    puts $channel "not from the transistors, and take too long for CI. At each corner the model bench"
    puts $channel "(``signoff sim signoff/kilvane.toml model``) simulates the blocks with the OTA and"
    puts $channel "trim DAC extracted from their layouts and the other blocks as schematics, fits the"
    puts $channel "parameters and compiles the model. Every figure below comes from that corner's"
    puts $channel "fitted model, simulated alone in ngspice with one thread. All of them were made by"
    puts $channel "one run of ``make model-records`` ($run), which took [format %.0f $seconds] s with"
    puts $channel "two fits at a time."
    puts $channel ""
    puts $channel "Every deck uses the transistor benches' surroundings: a 10 nF output capacitor with"
    puts $channel "10 mOhm ESR, a load that fades out below 0.1 V, and VREF at 1.27 V through 1 kOhm."
    puts $channel "VIN is at the corner's supply unless the record sets it, and the trim code is 16"
    puts $channel "outside the trim transfer. The decks and their logs are kept in"
    puts $channel "``build/records/CORNER/spec/model/records``, and each fit's output in"
    puts $channel "``build/records/CORNER.fit.log``."
    puts $channel ""

    # fits
    heading $channel "Fits"
    puts $channel "The model bench prints its own comparison of the model's rejection at 100 kHz with"
    puts $channel "the transistors' at the same corner."
    puts $channel ""
    set rows {}
    foreach label {"Supply (V)" "Temperature (C)"} key {vdd temp} {
        set row [list $label]
        foreach corner $corners {
            lappend row [expr {[dict exists $fits $corner $key] ? [dict get $fits $corner $key] : "-"}]
        }
        lappend rows $row
    }
    foreach {label figure} {
        "Model rejection at 100 kHz (dB)" psrr_model_db
        "Transistor rejection at 100 kHz (dB)" psrr_transistors_db
        "OTA gain (dB)" ota_gain_db
        "gm1 (uS)" gm1_us
        "Fitted trim step at the input (mV)" trim_step_mv
    } {
        set row [list $label]
        foreach corner $corners {
            set summary [expr {[dict exists $fits $corner summary] ? [dict get $fits $corner summary] : ""}]
            lappend row [expr {[regexp "${figure}=(\[^,\]+)" $summary -> value] ? [string trim $value] : "-"}]
        }
        lappend rows $row
    }
    table $channel [concat Figure $corners] $rows
    puts $channel "Because the model files may not be committed yet, the run names them by their"
    puts $channel "git blob (``git hash-object``)."
    puts $channel ""
    table $channel {File Blob} $::versions

    # trim transfer
    heading $channel "Trim transfer"
    puts $channel "Each code is set on its own regulator at 10 mA. The shift is taken from code 16 and"
    puts $channel "is given at VOUT and referred to the amplifier input, which is the shift at VOUT"
    puts $channel "divided by the divider's gain of 63/32. The step is the input-referred span over"
    puts $channel "31 codes, and the DNL of each code is its step's departure from that mean."
    puts $channel ""
    set header [list Code]
    foreach corner $corners { lappend header "$corner VOUT (mV)" "$corner input (mV)" }
    set rows {}
    for {set code 0} {$code < 32} {incr code} {
        set row [list $code]
        foreach corner $corners {
            if {[dict exists $results $corner trim]} {
                lappend row [format %.3f [lindex [dict get $results $corner trim output] $code]] \
                    [format %.3f [lindex [dict get $results $corner trim input] $code]]
            } else {
                lappend row failed failed
            }
        }
        lappend rows $row
    }
    table $channel $header $rows
    set rows {}
    foreach {label key format} {
        "VOUT at code 16 (V)" vout16 %.5f
        "Step at VOUT (mV per code)" step_output %.4f
        "Step at the input (mV per code)" step_input %.4f
        "Worst DNL (LSB)" dnl %+.1e
        "Worst DNL, into code" dnl_code %.0f
    } {
        lappend rows [linsert [lmap corner $corners {cell $results $corner [list trim $key] $format}] 0 $label]
    }
    table $channel [concat Figure $corners] $rows
    puts $channel ".. image:: model_trim_transfer.png"
    puts $channel ""
    puts $channel "The figure shows the shift at VOUT against the code, from the fitted model at each"
    puts $channel "corner ($run)."
    puts $channel ""

    # rejection
    heading $channel "Supply rejection"
    puts $channel "A 1 V ripple is placed on VIN from 10 Hz to 10 MHz (20 points a decade), and the"
    puts $channel "rejection is VIN's ripple over VOUT's in dB."
    puts $channel ""
    set header [list Frequency]
    foreach corner $corners { lappend header "$corner 10 mA (dB)" "$corner 10 uA (dB)" }
    set rows {}
    foreach frequency $::decades {
        set row [list [frequency_label $frequency]]
        foreach corner $corners {
            foreach side {heavy light} {
                lappend row [cell $results $corner [list rejection $side $frequency] %.2f]
            }
        }
        lappend rows $row
    }
    table $channel $header $rows
    set rows {}
    foreach side {heavy light} label {"At 100 kHz, 10 mA (dB)" "At 100 kHz, 10 uA (dB)"} {
        lappend rows [linsert [lmap corner $corners {cell $results $corner [list rejection $side 1e5] %.2f}] 0 $label]
    }
    table $channel [concat Figure $corners] $rows
    puts $channel ".. image:: model_rejection.png"
    puts $channel ""
    puts $channel "The figure shows the rejection at 10 mA, from the fitted model at each corner ($run)."
    puts $channel ""

    # line regulation
    heading $channel "Line regulation"
    puts $channel "VOUT is taken at three supplies at 10 uA and at 10 mA. The regulation is the change"
    puts $channel "from 2.9 V to 3.6 V over the 0.7 V between them."
    puts $channel ""
    set header [list "VIN (V)"]
    foreach corner $corners { lappend header "$corner 10 uA (V)" "$corner 10 mA (V)" }
    set rows {}
    foreach supply $::line_supplies {
        set row [list $supply]
        foreach corner $corners {
            foreach side {light heavy} { lappend row [cell $results $corner [list line $side $supply] %.6f] }
        }
        lappend rows $row
    }
    set row [list "mV/V"]
    foreach corner $corners {
        foreach side {light heavy} { lappend row [cell $results $corner [list line $side slope] %.4f] }
    }
    lappend rows $row
    table $channel $header $rows

    # load regulation
    heading $channel "Load regulation"
    puts $channel "VOUT is taken at 31 loads, ten a decade from 10 uA to 10 mA. The change is from"
    puts $channel "10 uA to 10 mA, and its slope is that change over the 9.99 mA between them."
    puts $channel ""
    set rows {}
    foreach label {"VOUT at 10 uA (V)" "VOUT at 10 mA (V)"} index {0 end} {
        set row [list $label]
        foreach corner $corners {
            if {[dict exists $results $corner load]} {
                lappend row [format %.6f [lindex [dict get $results $corner load vout] $index]]
            } else {
                lappend row failed
            }
        }
        lappend rows $row
    }
    lappend rows [linsert [lmap corner $corners {cell $results $corner {load change_mv} %+.4f}] 0 "Change (mV)"]
    lappend rows [linsert [lmap corner $corners {cell $results $corner {load slope} %+.5f}] 0 "Regulation (mV/mA)"]
    table $channel [concat Figure $corners] $rows
    puts $channel ".. image:: model_load_regulation.png"
    puts $channel ""
    puts $channel "The figure shows VOUT against the load, from the fitted model at each corner ($run)."
    puts $channel ""

    # loop gain
    heading $channel "Phase margin"
    puts $channel "The loop is opened between OUT and FOLLOW, the amplifier's output and the buffer's"
    puts $channel "input, with a voltage and a current injected in two AC runs from 10 Hz to 100 MHz."
    puts $channel "The two are combined into the loop gain, and the margin is the smallest at any"
    puts $channel "unity-gain crossing."
    puts $channel ""
    set header [list Load]
    foreach corner $corners { lappend header "$corner margin (deg)" "$corner crossover (kHz)" }
    set rows {}
    foreach load $::loop_loads {
        set row [list [current_label $load]]
        foreach corner $corners {
            lappend row [cell $results $corner [list loop $load pm_deg] %.1f] \
                [cell $results $corner [list loop $load ugf_hz] %.1f 1e-3]
        }
        lappend rows $row
    }
    table $channel $header $rows

    # failures
    heading $channel "Failures"
    if {[llength $failures] == 0} {
        puts $channel "Every record ran at every corner."
        puts $channel ""
    } else {
        puts $channel "These runs failed, so their cells above read \"failed\"."
        puts $channel ""
        table $channel {Corner Record Reason} [lmap failure $failures {
            lassign $failure corner record reason
            list $corner $record [string map {"\n" " " "`" "'"} $reason]
        }]
    }
    heading $channel "Warnings"
    if {[llength $::notes] == 0} {
        puts $channel "No deck gave a warning."
        puts $channel ""
    } else {
        puts $channel "ngspice gave these warnings in runs that went on to finish and print their results."
        puts $channel ""
        table $channel {Corner Deck Warning} $::notes
    }
    close $channel
}

proc main {root} {
    global corners fit_jobs
    cd $root
    set start [clock milliseconds]
    set commit [string trim [exec git rev-parse --short HEAD]]
    set changes [string trim [exec git status --porcelain -- model benches lib scripts signoff circuits layout]]
    set run "commit $commit[expr {$changes ne "" ? " with uncommitted changes" : ""}],\
        [clock format [clock seconds] -format %Y-%m-%d]"
    progress "run of $run"
    set ::versions {}
    foreach file {model/kilvane.va lib/model_fit.tcl benches/model_bench.tcl benches/model_blocks.sp scripts/model_records.tcl} {
        lappend ::versions [list $file [string range [exec git hash-object $file] 0 11]]
    }
    file mkdir build/records

    set failures {}
    set results [dict create]
    if {[catch {check_layouts $root} message]} {
        set fits [dict create]
        foreach corner $corners { lappend failures [list $corner fit $message] }
        progress $message
    } else {
        set fits [fit_all $root $corners $fit_jobs]
    }

    # run the records on each corner's model
    foreach corner $corners {
        if {![dict exists $fits $corner]} continue
        set fit [dict get $fits $corner]
        set folder [dict get $fit folder]
        if {[dict get $fit error] ne ""} {
            lappend failures [list $corner fit [dict get $fit error]]
        }
        set missing {}
        foreach name {model_card.sp kilvane.osdi header.spice} {
            if {![file exists [file join $folder $name]]} { lappend missing $name }
        }
        if {[llength $missing] > 0} {
            lappend failures [list $corner records "the fit left no [join $missing {, }] in $folder"]
            continue
        }
        if {[catch {
            dict set fits $corner vdd [corner_setting [file join $folder header.spice] vdd]
            dict set fits $corner temp [corner_setting [file join $folder header.spice] temp]
        } message]} {
            lappend failures [list $corner records $message]
            continue
        }
        lassign [run_records $fit $corner] corner_results corner_failures
        dict set results $corner $corner_results
        foreach failure $corner_failures { lappend failures [concat [list $corner] $failure] }
    }

    # plot and write the document
    if {[catch {draw_figures $root $results $corners $run} message]} {
        lappend failures [list all figures $message]
        progress "figures failed: $message"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    write_document [file join $root doc model_records.rst] $root $results $failures $fits $corners $run $seconds
    progress [format "wrote doc/model_records.rst in %.0f s" $seconds]

    if {[llength $failures] > 0} {
        progress "[llength $failures] runs failed:"
        foreach failure $failures { progress "  [join $failure {: }]" }
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [main $root]
}
