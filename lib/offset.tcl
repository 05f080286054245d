# Offset and trim figures
source [file join [file dirname [info script]] post.tcl]

namespace eval offset {}

# offsets, trim reach and gain from the values the offset_trim deck writes
# Each trip point is INP at OUT = VMID, with INN held at VMID. The reach on each
# side is the move from the centre code to the end code, and the two ends must
# lie on opposite sides of the centre, else the trim cannot null both signs.
proc offset::figures {values} {
    set vmid [post::value $values vmid_v]
    set centre [post::value $values trip_code16]
    set low [post::value $values trip_code0]
    set high [post::value $values trip_code31]
    set gains [expr {[dict exists $values gain] ? [dict get $values gain] : {}}]
    if {[llength $gains] < 2} {
        error "[llength $gains] gain points were written, not at least two"
    }

    # offsets at codes 16, 0 and 31
    set vos [expr {1e3 * ($centre - $vmid)}]
    set vos0 [expr {1e3 * ($low - $vmid)}]
    set vos31 [expr {1e3 * ($high - $vmid)}]
    if {($vos0 - $vos) * ($vos31 - $vos) >= 0.0} {
        error "codes 0 and 31 move the offset the same way from code 16"
    }
    set reach_low [expr {abs($vos0 - $vos)}]
    set reach_high [expr {abs($vos31 - $vos)}]

    # lowest gain over the output range
    set lowest {}
    foreach gain $gains {
        if {$gain <= 0.0} {
            error "a gain point of $gain: OUT must rise with INP"
        }
        if {$lowest eq "" || $gain < $lowest} { set lowest $gain }
    }

    return [dict create \
        vos_mv $vos \
        vos0_mv $vos0 \
        vos31_mv $vos31 \
        reach_code0_mv $reach_low \
        reach_code31_mv $reach_high \
        trim_span_mv [expr {min($reach_low, $reach_high)}] \
        lsb_mv [expr {($vos31 - $vos0) / 31.0}] \
        gain_db [expr {20.0 * log10($lowest)}] \
        gain_db_low [expr {20.0 * log10([lindex $gains 0])}] \
        gain_db_high [expr {20.0 * log10([lindex $gains end])}] \
        gm1_us [expr {1e6 * [post::value $values gm_s]}] \
        ota_current_ua [expr {1e6 * [post::value $values ota_current_a]}] \
        dac_current_ua [expr {1e6 * [post::value $values dac_current_a]}] \
        ibias_ua [expr {1e6 * [post::value $values ibias_a]}] \
        cout_ff [expr {1e15 * [post::value $values cout_f]}]]
}
