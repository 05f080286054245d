# Sweep table tests
source [file join [file dirname [info script]] .. lib sweep.tcl]

harness::check "figures are taken by their whole names, in the order asked" {
    set values " sink_pm_deg=45.5, pm_deg=60.25, ugf_hz=1e+06"
    set cells [sweep::cells $values {pm_deg ugf_hz sink_pm_deg missing}]
    harness::near [lindex $cells 0] 60.25 1e-12 "pm_deg, not sink_pm_deg"
    harness::near [lindex $cells 1] 1e6 1e-6 "ugf_hz"
    harness::near [lindex $cells 2] 45.5 1e-12 "sink_pm_deg"
    if {[lindex $cells 3] ne "-"} { error "a missing figure gave [lindex $cells 3], not -" }
}
