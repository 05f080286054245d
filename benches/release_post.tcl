# Load-release figures for the release bench
source [file join [file dirname [info script]] .. lib release.tcl]
source [file join [file dirname [info script]] .. lib post.tcl]

# read the sink's trip sweep and the waveforms the deck wrote in its run folder
set folder [post::folder]
puts "release: reading the tables in $folder"
post::report release {
    set trip [release::trip [post::read_rows [file join $folder release_trip.txt] 2]]
    release::figures [transient::read_table [file join $folder release.txt] $release::names] $trip
}
