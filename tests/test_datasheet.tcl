# Datasheet table tests
source [file join [file dirname [info script]] .. lib datasheet.tcl]

proc values_file {lines} {
    return [harness::table [concat [list {row,where,value,unit,netlist}] $lines]]
}

harness::check "the least, typical and greatest values are picked in either order" {
    foreach lines {
        {{pm,tt iload=1e-05,72.8,deg,schematic} {pm,tt iload=0.01,56.2,deg,schematic} {pm,ss_cold iload=0.01,54.2,deg,schematic} {pm,ff_hot iload=0.01,54.7,deg,schematic}}
        {{pm,ff_hot iload=0.01,54.7,deg,schematic} {pm,ss_cold iload=0.01,54.2,deg,schematic} {pm,tt iload=0.01,56.2,deg,schematic} {pm,tt iload=1e-05,72.8,deg,schematic}}
    } {
        set summary [datasheet::summary [datasheet::read_values [values_file $lines]] pm min]
        harness::near [dict get $summary min] 54.2 1e-9 least
        harness::near [dict get $summary typ] 56.2 1e-9 typical
        harness::near [dict get $summary max] 72.8 1e-9 greatest
    }
}

harness::check "a maximum row's typical value is its worst at tt" {
    set lines {{err,tt,1.2,mV,schematic} {err,tt,2.4,mV,schematic} {err,ss_cold sample 3,4.8,mV,schematic} {err,ff_hot,-0.5,mV,schematic}}
    set summary [datasheet::summary [datasheet::read_values [values_file $lines]] err max]
    harness::near [dict get $summary typ] 2.4 1e-9 typical
    harness::near [dict get $summary min] -0.5 1e-9 least
    harness::near [dict get $summary max] 4.8 1e-9 greatest
}

harness::check "samples and quoted places do not count as typical" {
    set lines {{vos,"tt, 3sigma of 20 samples",-3.1,mV,schematic} {vos,"tt, 3sigma of 20 samples",3.9,mV,schematic}}
    set summary [datasheet::summary [datasheet::read_values [values_file $lines]] vos max]
    harness::near [dict get $summary min] -3.1 1e-9 least
    harness::near [dict get $summary max] 3.9 1e-9 greatest
    if {[dict get $summary typ] ne ""} { error "a sampled value was taken as typical" }
}

harness::check "a crossing at the typical process is not typical" {
    set lines {{psrr,tt,37.2,dB,schematic} {psrr,tt temp=105 vdd=2.9,32.3,dB,schematic} {psrr,ff_hot temp=105 vdd=2.9,32.0,dB,schematic}}
    set summary [datasheet::summary [datasheet::read_values [values_file $lines]] psrr min]
    harness::near [dict get $summary typ] 37.2 1e-9 typical
    harness::near [dict get $summary min] 32.0 1e-9 least
}

harness::check "a row with no value, a garbled value or a missing file fails" {
    set path [values_file {{pm,tt,56.2,deg,schematic}}]
    harness::fails {datasheet::summary [datasheet::read_values $path] psrr min} "*no value*"
    harness::fails {datasheet::read_values [values_file {{pm,tt,fifty,deg,schematic}}]} "*not a number*"
    harness::fails {datasheet::read_values [values_file {{pm,tt,56.2}}]} "*fields*"
    harness::fails {datasheet::read_values /nonexistent/values.csv} "*missing*"
    harness::fails {datasheet::summary [datasheet::read_values $path] pm best} "*min or max*"
}
