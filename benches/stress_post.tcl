# Stress figures for the stress bench
source [file join [file dirname [info script]] .. lib stress.tcl]
source [file join [file dirname [info script]] .. lib post.tcl]

# read the device table the deck wrote in its run folder
set table [file join [post::folder] stress.txt]
puts "stress: reading $table"
post::report stress {
    set figures [stress::figures [stress::read_show $table]]
    puts "stress: largest conducting drain-source voltage in [dict get $figures worst]"
    dict remove $figures worst
}
