# Output-short figures for the short bench
source [file join [file dirname [info script]] .. lib short.tcl]
source [file join [file dirname [info script]] .. lib post.tcl]

# read the waveforms the deck wrote in its run folder
set folder [post::folder]
puts "short: reading the table in $folder"
post::report short {
    short::figures [transient::read_table [file join $folder short.txt] $short::names]
}
