# Quiescent current figures for the iq bench
source [file join [file dirname [info script]] .. lib quiescent.tcl]

# read the waveforms the deck wrote in its run folder
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
puts "iq: reading [file join $folder iq.txt]"
if {[catch {
    quiescent::figures [transient::read_table [file join $folder iq.txt] $quiescent::names]
} result]} {
    puts stderr "iq: $result"
    exit 1
}

# print the figures
dict for {name value} $result {
    puts [format "%s = %.6g" $name $value]
}
