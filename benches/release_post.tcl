# Load-release figures for the release bench
source [file join [file dirname [info script]] .. lib release.tcl]
source [file join [file dirname [info script]] .. lib post.tcl]

# read the waveforms the deck wrote in its run folder
set folder [post::folder]
puts "release: reading the table in $folder"
post::report release {
    release::figures [transient::read_table [file join $folder release.txt] $release::names]
}
