# Run the project's own tests
source [file join [file dirname [info script]] harness.tcl]

foreach path [lsort [glob -directory [file dirname [info script]] test_*.tcl]] {
    puts "== [file tail $path]"
    source $path
}

puts "$::harness::passed passed, $::harness::failed failed"
exit [expr {$::harness::failed > 0}]
