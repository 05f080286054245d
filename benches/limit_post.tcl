# Current-limit figures for the limit bench
source [file join [file dirname [info script]] .. lib limit.tcl]
source [file join [file dirname [info script]] .. lib post.tcl]

# read the waveforms and the loop table the deck wrote in its run folder
set folder [post::folder]
puts "limit: reading the tables in $folder"
post::report limit {
    dict merge \
        [limit::figures [transient::read_table [file join $folder limit.txt] $limit::names]] \
        [limit::loop [loopgain::read_table [file join $folder limit_loop.txt]]]
}
