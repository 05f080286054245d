# Start-up figures for the startup bench
source [file join [file dirname [info script]] .. lib startup.tcl]
source [file join [file dirname [info script]] .. lib post.tcl]

# read the waveforms the deck wrote in its run folder
if {![info exists env(SIGNOFF_VLOGIC)]} {
    puts stderr "startup: SIGNOFF_VLOGIC is not set"
    exit 1
}
set table [file join [post::folder] startup.txt]
puts "startup: reading $table"
post::report startup {
    startup::figures [transient::read_table $table $startup::names] $env(SIGNOFF_VLOGIC)
}
