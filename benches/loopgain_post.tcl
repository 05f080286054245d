# Loop-gain figures for the stability bench
source [file join [file dirname [info script]] .. lib loopgain.tcl]
source [file join [file dirname [info script]] .. lib post.tcl]

# read the table the deck wrote in its run folder
set table [file join [post::folder] loopgain.txt]
puts "loopgain: reading $table"
post::report loopgain {
    loopgain::margins [loopgain::read_table $table]
}
