# Short and current-limit figures for the short bench
source [file join [file dirname [info script]] .. lib short.tcl]
source [file join [file dirname [info script]] .. lib post.tcl]

# read the waveforms and the loop table the deck wrote in its run folder
set folder [post::folder]
puts "short: reading the tables in $folder"
post::report short {
    dict merge \
        [short::figures [transient::read_table [file join $folder short.txt] $short::names]] \
        [short::loop [loopgain::read_table [file join $folder short_loop.txt]]]
}
