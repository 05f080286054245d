# Loop-gain figures for the stability bench
source [file join [file dirname [info script]] .. lib loopgain.tcl]

# read the table the deck wrote in its run folder
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {[catch {loopgain::margins [loopgain::read_table [file join $folder loopgain.txt]]} result]} {
    puts stderr "loopgain: $result"
    exit 1
}

# print the figures
dict for {name value} $result {
    puts [format "%s = %.6g" $name $value]
}
