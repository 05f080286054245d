# Re-enable figures for the reenable bench
source [file join [file dirname [info script]] .. lib reenable.tcl]
source [file join [file dirname [info script]] .. lib post.tcl]

# read the waveforms the deck wrote in its run folder
if {![info exists env(SIGNOFF_VLOGIC)]} {
    puts stderr "reenable: SIGNOFF_VLOGIC is not set"
    exit 1
}
set table [file join [post::folder] reenable.txt]
puts "reenable: reading $table"
post::report reenable {
    reenable::figures [transient::read_table $table $reenable::names] $env(SIGNOFF_VLOGIC)
}
