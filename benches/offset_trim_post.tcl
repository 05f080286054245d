# Offset and trim figures for the offset_trim bench
source [file join [file dirname [info script]] .. lib offset.tcl]

# read the values the deck wrote in its run folder
set path [file join [post::folder] offset.txt]
puts "offset_trim: reading $path"
post::report offset_trim {
    offset::figures [post::read_values $path]
}
