# Datasheet curves from the transistor benches
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {curves loopgain rejection release} {
    source [file join $root lib $library.tcl]
}
cd $root

set config [expr {[llength $argv] > 0 ? [lindex $argv 0] : "signoff/kilvane.toml"}]
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plots: gnuplot is not installed (apt-get install gnuplot-nox)"
    exit 1
}
if {[auto_execok signoff] eq ""} {
    puts stderr "plots: signoff is not on the PATH"
    exit 1
}
set started [clock milliseconds]
set caption "transistors, OTA and trim DAC extracted"

# runs: output folder, bench, corners and settings
set runs {
    {loopgain_tt    stability tt                {iload=1e-5,1e-2}}
    {rejection_tt   psrr      tt,ss_cold,ff_hot {}}
    {release_ff_hot release   ff_hot            {edge=1e-7}}
}

# start the next queued run while fewer than two are going
proc start_runs {} {
    global queue running config
    while {$running < 2 && [llength $queue] > 0} {
        set queue [lassign $queue run]
        lassign $run name bench corners settings
        set command [list signoff sim $config $bench --corner $corners --samples 0 -j 1 \
            --out build/plots/$name]
        foreach setting $settings { lappend command --at $setting }
        puts "plots: starting $bench at $corners $settings"
        set ::output($name) {}
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0 -buffering line
        fileevent $channel readable [list read_run $channel $name $bench [clock milliseconds]]
        incr running
    }
}

# pass a run's output through and note how it ended
# signoff sim also exits 1 when a row is missed. That exit is accepted when the
# run printed its summary, missed rows and no simulator failure, because the
# curves are wanted whatever the rows say.
proc read_run {channel name bench began} {
    global running failures missed output
    while {[gets $channel line] >= 0} {
        puts "$name: $line"
        lappend output($name) $line
    }
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set text [join $output($name) "\n"]
    set rows [regexp -all -inline -line {^row (\S+), missed} $text]
    if {[catch {close $channel} message]} {
        if {[regexp -line {^Not a sign-off} $text] && [llength $rows] > 0
                && ![regexp {ngspice: |exited with|: failed \(} $text]} {
            foreach {line row} $rows { lappend missed "$row ($bench)" }
        } else {
            lappend failures "$bench ($name): $message"
            puts "plots: $bench failed"
        }
    }
    puts [format "plots: %s finished in %.0f s" $bench [expr {([clock milliseconds] - $began) / 1000.0}]]
    incr running -1
    start_runs
    if {$running == 0} { set ::finished 1 }
}

# run the benches, two at a time
file mkdir build/plots build/plot
set queue $runs
set running 0
set failures {}
set missed {}
start_runs
vwait finished
if {[llength $failures] > 0} {
    foreach failure $failures { puts stderr "plots: $failure" }
    exit 1
}
if {[llength $missed] > 0} {
    puts "plots: rows missed, which the curves show: [join $missed {, }]"
}

# write rows of numbers to a data file
proc write_data {path rows} {
    set channel [open $path w]
    foreach row $rows { puts $channel [join $row " "] }
    close $channel
}

# run a gnuplot script and check the image it draws
proc draw {name script width height} {
    set path build/plot/$name.gp
    set channel [open $path w]
    puts $channel $script
    close $channel
    exec gnuplot $path 2>@ stderr
    set png doc/$name.png
    lassign [curves::png_size $png] wide high
    set bytes [file size $png]
    if {$wide > $width || $high > $height} {
        error "$png is ${wide}x${high}, larger than ${width}x${height}"
    }
    if {$bytes > 100000} {
        error "$png holds $bytes bytes, more than 100 kB"
    }
    puts [format "plots: wrote %s (%dx%d, %.0f kB)" $png $wide $high [expr {$bytes / 1000.0}]]
}

# note one figure for the captions
proc note {png corner bench setting figure value} {
    lappend ::figures [format "%-24s %-8s %-10s %-12s %-14s %.4g" $png $corner $bench $setting $figure $value]
}

# escape underscores for gnuplot's enhanced text
proc label {text} {
    return [string map {_ {\\_}} $text]
}

# common gnuplot settings
set preamble {
set terminal pngcairo size @WIDTH@,@HEIGHT@ font ",10"
set output "@PNG@"
set grid
set lmargin 10
}
set figures {}

# plot the loop gain at 10 uA and 10 mA
proc plot_loopgain {} {
    global preamble caption
    set lines {}
    foreach {suffix load} {1e-05 "10 uA" 0.01 "10 mA"} {
        set folder [curves::run_folder build/plots/loopgain_tt stability tt_iload_$suffix]
        curves::extracted $folder
        set rows [loopgain::read_table [file join $folder loopgain_out.txt]]
        set margins [loopgain::margins $rows]
        set data build/plot/loopgain_tt_$suffix.dat
        write_data $data [curves::bode [loopgain::points $rows]]
        set pm [dict get $margins pm_deg]
        set ugf [dict get $margins ugf_hz]
        lappend lines [list $data [format "%s, PM %.1f deg at %s" $load $pm [curves::hertz $ugf]]]
        foreach figure {pm_deg ugf_hz gain_lf_db} {
            note doc/loopgain_tt.png tt stability iload=$suffix $figure [dict get $margins $figure]
        }
    }
    lassign $lines light heavy
    set script [string map [list @WIDTH@ 900 @HEIGHT@ 600 @PNG@ doc/loopgain_tt.png] $preamble]
    append script [string map [list @LIGHT@ [lindex $light 0] @HEAVY@ [lindex $heavy 0] \
        @LIGHT_TITLE@ [lindex $light 1] @HEAVY_TITLE@ [lindex $heavy 1] @CAPTION@ $caption] {
set multiplot layout 2,1 title "Loop gain at the buffer input, 10 nF, tt (@CAPTION@)"
set logscale x
set format x "10^{%L}"
set xrange [10:1e8]
set ylabel "gain (dB)"
set key top right
plot "@LIGHT@" using 1:2 with lines lw 2 title "@LIGHT_TITLE@", \
     "@HEAVY@" using 1:2 with lines lw 2 title "@HEAVY_TITLE@", \
     0 with lines dt 2 lc "black" notitle
set xlabel "frequency (Hz)"
set ylabel "phase (deg)"
set yrange [-360:0]
set ytics 90
set key bottom left
plot "@LIGHT@" using 1:3 with lines lw 2 title "10 uA", \
     "@HEAVY@" using 1:3 with lines lw 2 title "10 mA", \
     -180 with lines dt 2 lc "black" notitle
unset multiplot
}]
    draw loopgain_tt $script 900 600
}

# plot the supply rejection at three corners
proc plot_rejection {} {
    global preamble caption
    set plots {}
    foreach corner {tt ss_cold ff_hot} {
        set folder [curves::run_folder build/plots/rejection_tt psrr $corner]
        curves::extracted $folder
        set conditions [curves::conditions $folder]
        set rows [post::read_rows [file join $folder psrr.txt] 3]
        set results [rejection::figures $rows]
        set data build/plot/rejection_$corner.dat
        write_data $data [curves::rejection $rows]
        set title [format "%s (%s V, %s C), %.1f dB at 100 kHz" $corner \
            [dict get $conditions vdd] [dict get $conditions temp] [dict get $results psrr_db]]
        lappend plots "\"$data\" using 1:2 with lines lw 2 title \"[label $title]\""
        foreach figure {psrr_10k_db psrr_db psrr_1meg_db} {
            note doc/rejection_tt.png $corner psrr iload=0.01 $figure [dict get $results $figure]
        }
    }
    lappend plots {30 with lines dt 2 lc "black" title "30 dB"}
    set script [string map [list @WIDTH@ 900 @HEIGHT@ 500 @PNG@ doc/rejection_tt.png] $preamble]
    append script [string map [list @CAPTION@ $caption] {
set title "Supply rejection at 10 mA, tt, ss\\_cold and ff\\_hot (@CAPTION@)"
set logscale x
set format x "10^{%L}"
set xrange [100:1e7]
set xlabel "frequency (Hz)"
set ylabel "rejection (dB)"
set key bottom left
}]
    append script "plot [join $plots ", \\\n     "]\n"
    draw rejection_tt $script 900 500
}

# plot the release from 10 mA to 10 uA
proc plot_release {} {
    global preamble caption
    set folder [curves::run_folder build/plots/release_ff_hot release ff_hot_edge_1e-07]
    curves::extracted $folder
    set columns [transient::read_table [file join $folder release.txt] $release::names]
    set results [release::figures $columns]
    set rows {}
    foreach time [dict get $columns time] vout [dict get $columns vout] load [dict get $columns load] \
            sink [dict get $columns sink] out [dict get $columns out] {
        lappend rows [list [format %.5f [expr {$time * 1e6}]] $vout $load [expr {1e3 * $sink}] $out]
    }
    write_data build/plot/release_ff_hot.dat $rows
    foreach figure {vout_peak_v vout_dip_v t_settle_us vout_before_v vout_final_v sink_peak_ma sink_pulses} {
        note doc/release_ff_hot.png ff_hot release edge=1e-07 $figure [dict get $results $figure]
    }
    set script [string map [list @WIDTH@ 900 @HEIGHT@ 600 @PNG@ doc/release_ff_hot.png] $preamble]
    append script [string map [list @CAPTION@ $caption @DATA@ build/plot/release_ff_hot.dat \
        @PEAK@ [format %.3f [dict get $results vout_peak_v]]] {
set multiplot layout 2,1 title "Load release 10 mA to 10 uA, 100 ns edge, 10 nF, ff\\_hot (@CAPTION@)"
set xrange [5:40]
set ylabel "VOUT (V)"
set y2label "OUT (V)"
set y2tics
set ytics nomirror
set key top right
plot "@DATA@" using 1:2 with lines lw 2 title "VOUT, peak @PEAK@ V", \
     2.6 with lines dt 2 lc "black" title "2.6 V", \
     "@DATA@" using 1:5 axes x1y2 with lines lw 1 lc "blue" title "OUT"
unset y2label
unset y2tics
set ytics mirror
set xlabel "time (us)"
set ylabel "current (mA)"
set yrange [-0.5:12]
plot "@DATA@" using 1:3 with lines lw 2 lc "dark-green" title "load current", \
     "@DATA@" using 1:4 with lines lw 1 lc "red" title "overshoot sink"
unset multiplot
}]
    draw release_ff_hot $script 900 600
}

# draw the three figures
foreach step {plot_loopgain plot_rejection plot_release} {
    if {[catch {$step} message]} {
        puts stderr "plots: $step: $message"
        exit 1
    }
}

# write the figures for the captions
set commit [string trim [exec git rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git status --porcelain --untracked-files=no -- circuits benches lib layout signoff]] ne ""}]
set channel [open build/plots/figures.txt w]
puts $channel "# Figures of the datasheet curves from scripts/plot_curves.tcl, commit $commit[expr {$dirty ? " with uncommitted changes" : ""}]"
puts $channel "# Every run simulated the transistors with the OTA and trim DAC extracted from their layouts."
if {[llength $missed] > 0} {
    puts $channel "# Rows missed in these runs: [join $missed {, }]."
}
puts $channel [format "%-24s %-8s %-10s %-12s %-14s %s" png corner bench setting figure value]
puts $channel [join $figures "\n"]
close $channel
puts "plots: wrote build/plots/figures.txt"
puts [format "plots: done in %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
