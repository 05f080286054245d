# Supply rejection figures for the psrr bench
source [file join [file dirname [info script]] .. lib rejection.tcl]

# read the ripple the deck wrote in its run folder
set table [file join [post::folder] psrr.txt]
puts "psrr: reading $table"
post::report psrr {
    rejection::figures [post::read_rows $table 3]
}
