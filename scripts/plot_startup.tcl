# Plot the start-up waveforms to PNG with gnuplot
# usage: tclsh scripts/plot_startup.tcl TABLE PNG
source [file join [file dirname [info script]] .. lib startup.tcl]

lassign $argv table png
if {$table eq "" || $png eq ""} {
    puts stderr "usage: tclsh scripts/plot_startup.tcl TABLE PNG"
    exit 2
}
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plot: gnuplot is not installed (apt-get install gnuplot-nox)"
    exit 1
}

# read the table and work out the code at each point
puts "plot: reading $table"
if {[catch {transient::read_table $table $startup::names} columns]} {
    puts stderr "plot: $columns"
    exit 1
}
file mkdir build/plot
set data build/plot/startup.dat
set channel [open $data w]
set step 0
foreach time [dict get $columns time] vout [dict get $columns vout] gate [dict get $columns gate] \
        out [dict get $columns out] b4 [dict get $columns code4] b3 [dict get $columns code3] \
        b2 [dict get $columns code2] b1 [dict get $columns code1] b0 [dict get $columns code0] {
    # thin to every tenth point, 100 ns apart
    if {[incr step] % 10 != 1} continue
    set code 0
    foreach bit [list $b4 $b3 $b2 $b1 $b0] { set code [expr {2 * $code + ($bit > 0.6)}] }
    puts $channel [format "%.4f %.5f %.5f %.5f %d" [expr {$time * 1e6}] $vout $gate $out $code]
}
close $channel

# draw VOUT, GATE and OUT above and the code below
set script [open build/plot/startup.gp w]
puts $script [string map [list @PNG@ $png @DATA@ $data] {
set terminal pngcairo size 900,600 font ",10"
set output "@PNG@"
set multiplot layout 2,1
set lmargin 10
set grid
set ylabel "V"
set key right center
plot "@DATA@" using 1:2 with lines title "VOUT", "" using 1:3 with lines title "GATE", "" using 1:4 with lines title "OUT"
set ylabel "trim code"
set xlabel "time (us)"
set yrange [-1:32]
plot "@DATA@" using 1:5 with steps title "CODE"
unset multiplot
}]
close $script
exec gnuplot build/plot/startup.gp
puts "plot: wrote $png"
