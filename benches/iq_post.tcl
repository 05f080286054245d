# Quiescent current figures for the iq bench
source [file join [file dirname [info script]] .. lib quiescent.tcl]
source [file join [file dirname [info script]] .. lib post.tcl]

# read the waveforms the deck wrote in its run folder
set table [file join [post::folder] iq.txt]
puts "iq: reading $table"
post::report iq {
    quiescent::figures [transient::read_table $table $quiescent::names]
}
