# Load-step figures for the loadstep bench
source [file join [file dirname [info script]] .. lib loadstep.tcl]

# read the waveforms the deck wrote in its run folder
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {[catch {
    loadstep::figures [transient::read_table [file join $folder loadstep.txt] $loadstep::names]
} result]} {
    puts stderr "loadstep: $result"
    exit 1
}

# print the figures
dict for {name value} $result {
    puts [format "%s = %.6g" $name $value]
}
