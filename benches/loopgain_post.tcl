# Loop-gain figures for the stability bench
source [file join [file dirname [info script]] .. lib loopgain.tcl]
source [file join [file dirname [info script]] .. lib post.tcl]

# read the tables the deck wrote in its run folder
set folder [post::folder]
puts "loopgain: reading the tables in $folder"
post::report loopgain {
    set buffer [loopgain::read_table [file join $folder loopgain_out.txt]]
    set gate [loopgain::read_table [file join $folder loopgain_gate.txt]]
    set zout [loopgain::read_table [file join $folder zout.txt]]
    dict merge [loopgain::both $buffer $gate] [loopgain::peak $zout]
}
