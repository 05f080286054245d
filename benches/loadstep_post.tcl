# Load-step figures for the loadstep bench
source [file join [file dirname [info script]] .. lib loadstep.tcl]
source [file join [file dirname [info script]] .. lib post.tcl]

# read the waveforms the deck wrote in its run folder
set table [file join [post::folder] loadstep.txt]
puts "loadstep: reading $table"
post::report loadstep {
    loadstep::figures [transient::read_table $table $loadstep::names]
}
