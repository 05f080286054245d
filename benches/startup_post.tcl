# Start-up figures for the startup bench
source [file join [file dirname [info script]] .. lib startup.tcl]

# read the waveforms the deck wrote in its run folder
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {![info exists env(SIGNOFF_VLOGIC)]} {
    puts stderr "startup: SIGNOFF_VLOGIC is not set"
    exit 1
}
puts "startup: reading [file join $folder startup.txt]"
if {[catch {
    startup::figures [transient::read_table [file join $folder startup.txt] $startup::names] $env(SIGNOFF_VLOGIC)
} result]} {
    puts stderr "startup: $result"
    exit 1
}

# print the figures
dict for {name value} $result {
    puts [format "%s = %.6g" $name $value]
}
