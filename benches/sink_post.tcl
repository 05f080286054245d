# Loop figures for the overshoot sink bench
source [file join [file dirname [info script]] .. lib sink.tcl]
source [file join [file dirname [info script]] .. lib post.tcl]

# read the tables the deck wrote in its run folder
set folder [post::folder]
puts "sink: reading the tables in $folder"
post::report sink {
    set tables [dict create]
    foreach {name file} $sink::breaks {
        dict set tables $name [loopgain::read_table [file join $folder $file]]
    }
    sink::figures $tables
}
