# Run one bench at one corner through signoff
# usage: tclsh scripts/sim.tcl BENCH CORNER ?CONFIG?

lassign $argv bench corner config
if {$bench eq "" || $corner eq ""} {
    puts stderr "usage: tclsh scripts/sim.tcl BENCH CORNER ?CONFIG?"
    exit 2
}
if {$config eq ""} { set config signoff/kilvane.toml }

# run it, passing its output through as it comes
puts "sim: $bench at $corner ($config)"
set started [clock milliseconds]
if {[catch {exec signoff sim $config $bench --corner $corner --samples 0 >@ stdout 2>@ stderr} message]} {
    puts stderr "sim: $bench at $corner failed: $message"
    exit 1
}
puts [format "sim: %s at %s took %.1f s" $bench $corner [expr {([clock milliseconds] - $started) / 1000.0}]]
