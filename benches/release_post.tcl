# Load-release figures for the release bench
source [file join [file dirname [info script]] .. lib release.tcl]
source [file join [file dirname [info script]] .. lib post.tcl]

# read the waveforms the deck wrote in its run folder
set table [file join [post::folder] release.txt]
puts "release: reading $table"
post::report release {
    release::figures [transient::read_table $table $release::names]
}
