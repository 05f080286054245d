# Electrical characteristics table for the datasheet
# usage: tclsh scripts/datasheet_table.tcl VALUES_CSV OUTPUT_RST RUN
source [file join [file dirname [info script]] .. lib datasheet.tcl]

lassign $argv values output run
if {$values eq "" || $output eq "" || $run eq ""} {
    puts stderr "usage: tclsh scripts/datasheet_table.tcl VALUES_CSV OUTPUT_RST RUN"
    exit 2
}

# rows, parameter, conditions, unit, sense, limit
set lines {
    {regulates} "Output voltage" "10 uA, after calibration" V min
        "2.475 to 2.525 (specification)"
    {output_error output_error_mismatch} "Output error after calibration" "10 uA to 10 mA, corners and 20 samples at ss_cold and ff_hot" mV max
        "at most 10 (specification)"
    {phase_margin phase_margin_cold_high_supply} "Phase margin" "10 uA to 10 mA, 10 nF, corners and 3.6 V at -40 C" deg min
        "at least 50 (specification)"
    {psrr psrr_hot_low_supply} "Supply rejection" "100 kHz, 10 mA, corners and 2.9 V at 105 C" dB min
        "at least 30 (specification)"
    {dropout} "Output at 2.9 V supply" "10 mA, ss_cold" V min
        "at least 2.475 (specification)"
    {startup_time} "Start-up time" "EN to VOUT within 1%, calibration included, 10 uA" us max
        "at most 40 (specification)"
    {startup_overshoot} "Peak output during start-up" "10 uA" V max
        "at most 2.6 (specification)"
    {startup_time_10ma} "Start-up time" "EN to VOUT within 1%, calibration included, 250 Ohm (10 mA) from time zero" us max
        "at most 40 (specification)"
    {startup_overshoot_10ma} "Peak output during start-up" "250 Ohm (10 mA) from time zero" V max
        "at most 2.6 (specification)"
    {quiescent_current} "Quiescent current" "no load, tt" uA max
        "at most 100 (specification)"
    {offset_before_cal} "Amplifier offset before calibration" "mean less and plus 3 sigma, 20 samples, tt" mV max
        "within 12 (specification)"
    {trim_range} "Trim reach, each side" "input-referred" mV min
        "at least 12 (specification)"
    {model_psrr} "Model against transistors, rejection" "100 kHz, 10 mA" dB max
        "at most 3 (specification)"
    {disabled_output} "Output with EN low" "no load" V max
        "at most 0.1 (project)"
    {reenable_error} "Output error after EN is dropped and raised" "VOUT charged, 1.5 mA" mV max
        "at most 10 (project)"
    {stress} "Largest steady drain-source voltage, conducting device" "ff_hot, 10 uA and 10 mA" V max
        "at most 3.3 (project)"
    {release_peak release_peak_mismatch} "Peak output after a load release" "10 mA to 10 uA, 1 us and 100 ns edges, corners and 20 samples at ff_hot" V max
        "at most 2.6 (project)"
    {release_settle release_settle_mismatch} "Settling after a load release" "to within 1%, 10 mA to 10 uA, corners and 20 samples at ff_hot" us max
        "at most 40 (project)"
    {release_dip release_dip_mismatch release_dip_partial} "Lowest output after a load release" "10 mA to 10 uA, 1 mA and 5 mA" V min
        "at least 2.490 (project)"
    {release_pulses release_pulses_mismatch release_pulses_partial} "Rises of the sink current through 5 mA after a release" "10 mA to 10 uA, 1 mA and 5 mA" "" max
        "at most 1 (project)"
    {release_peak_partial} "Peak output after a partial release" "10 mA to 1 mA and 5 mA, 100 ns edge" V max
        "at most 2.6 (project)"
    {sink_pm_deg} "Overshoot sink phase margin" "1 and 10 mA forced, main loop aimed above the sink" deg min
        "at least 45 (project, not met with the loop aimed above the sink)"
    {sink_strength} "Overshoot sink current" "10.05 mA forced into VOUT, pass device off" mA min
        "at least 10 (project)"
    {sink_detector} "Overshoot detector current" "regulating, 10 uA to 10 mA" uA max
        "at most 3 (project)"
    {sink_idle} "Overshoot sink current while regulating" "10 uA to 10 mA" nA max
        "at most 100 (project)"
    {phase_valley phase_valley_cold_high_supply} "Phase valley" "least distance from -180 degrees above unity loop gain, corners and 3.6 V at -40 C" deg min
        "at least 10 (project)"
    {short_limit short_limit_cold} "Current limit" "VOUT shorted through 0.1 Ohm, 10 uA before" mA max
        "15 to 40 (project)"
    {short_current} "Input current in a short" "averaged over 50 us, with the logic's retries" mA max
        "at most 20 (project)"
    {short_recovery} "Recovery after a short" "removal to within 1%, CLK running" us max
        "at most 40 (project)"
    {short_peak} "Peak output after a short" "removal after 50 us, CLK running" V max
        "at most 2.6 (project)"
    {short_ringing short_stopped_ringing} "Ringing after a short" "peak-to-peak about a 1 us average, CLK running and stopped" mV max
        "at most 2 (project)"
    {short_stopped_current} "Input current in a short, CLK stopped" "averaged over 50 us, with the analog restart" mA max
        "at most 20 (project)"
    {short_stopped_recovery} "Recovery after a short, CLK stopped" "removal to within 1%" us max
        "at most 40 (project)"
    {short_stopped_peak} "Peak output after a short, CLK stopped" "removal after 50 us" V max
        "at most 2.6 (project)"
    {short_stopped_flag_rises} "Rises of LIMIT in a short, CLK stopped" "over 50 us" "" max
        "at most 6 (project)"
    {limit_margin} "Current limit phase margin" "loop opened at the pull's gate, VOUT shorted" deg min
        "at least 45 (project)"
    {undershoot} "Undershoot" "0.1 to 5 mA step, 1 us edge" mV max
        "at most 100 (stretch, not met)"
}

# read the run's values
puts "datasheet: reading $values"
set records [datasheet::read_values $values]

# write the table
set text ".. Generated by scripts/datasheet_table.tcl from spec/values.csv of $run. Do not edit.\n\n"
append text ".. list-table::\n   :header-rows: 1\n   :widths: 26 30 9 9 9 6 20\n\n"
append text "   * - Parameter\n     - Conditions\n     - Min\n     - Typ\n     - Max\n     - Unit\n     - Limit\n"
foreach {rows parameter conditions unit sense limit} $lines {
    set summary [datasheet::summary $records $rows $sense]
    append text "   * - $parameter\n     - $conditions\n"
    foreach key {min typ max} {
        append text "     - [datasheet::number [dict get $summary $key]]\n"
    }
    append text "     - $unit\n     - $limit\n"
    puts "datasheet: $parameter from [dict get $summary count] values"
}
set channel [open $output w]
puts -nonewline $channel $text
close $channel
puts "datasheet: wrote $output"
