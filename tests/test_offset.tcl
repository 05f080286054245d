# Offset and trim figure tests
source [file join [file dirname [info script]] .. lib offset.tcl]

# values as the offset_trim deck writes them, with INP trip points in volts
proc trim_values {trip16 trip0 trip31 gains} {
    set values [dict create vmid_v 1.27 trip_code16 $trip16 trip_code0 $trip0 trip_code31 $trip31 \
        gm_s 45e-6 ota_current_a 13.5e-6 dac_current_a 1.4e-6 ibias_a 2e-6 cout_f 6.3e-15]
    foreach gain $gains { dict lappend values gain $gain }
    return $values
}


harness::check "offsets, reach and span of a known trim" {
    set result [offset::figures [trim_values 1.2712 1.2512 1.2902 {3e4 2e4 1e4 2e4}]]
    harness::near [dict get $result vos_mv] 1.2 1e-6 "offset at code 16"
    harness::near [dict get $result vos0_mv] -18.8 1e-6 "offset at code 0"
    harness::near [dict get $result vos31_mv] 20.2 1e-6 "offset at code 31"
    harness::near [dict get $result reach_code0_mv] 20.0 1e-6 "reach towards code 0"
    harness::near [dict get $result reach_code31_mv] 19.0 1e-6 "reach towards code 31"
    harness::near [dict get $result trim_span_mv] 19.0 1e-6 "span"
    harness::near [dict get $result lsb_mv] [expr {39.0 / 31.0}] 1e-6 "step"
    harness::near [dict get $result gain_db] 80.0 1e-6 "lowest gain"
    harness::near [dict get $result gm1_us] 45.0 1e-6 "gm1"
    harness::near [dict get $result ibias_ua] 2.0 1e-9 "bias current"
    harness::near [dict get $result cout_ff] 6.3 1e-9 "OUT capacitance"
}

harness::check "the span is the smaller reach, on either side" {
    set low_side [offset::figures [trim_values 1.27 1.2580 1.2900 {1e4 1e4}]]
    harness::near [dict get $low_side trim_span_mv] 12.0 1e-6 "span, code 0 side shorter"
    set high_side [offset::figures [trim_values 1.27 1.2500 1.2820 {1e4 1e4}]]
    harness::near [dict get $high_side trim_span_mv] 12.0 1e-6 "span, code 31 side shorter"
}

harness::check "the gain is the lowest point, wherever it lies" {
    foreach gains {{1e3 1e4 1e5} {1e5 1e4 1e3} {1e5 1e3 1e5}} {
        set result [offset::figures [trim_values 1.27 1.25 1.29 $gains]]
        harness::near [dict get $result gain_db] 60.0 1e-6 "lowest gain of $gains"
    }
}

harness::check "a trim whose ends lie on one side of the centre fails" {
    harness::fails {offset::figures [trim_values 1.27 1.28 1.29 {1e4 1e4}]} "*same way*"
}

harness::check "an inverting gain point fails" {
    harness::fails {offset::figures [trim_values 1.27 1.25 1.29 {1e4 -1e4}]} "*must rise*"
}

harness::check "a missing trip point or gain fails" {
    set values [trim_values 1.27 1.25 1.29 {1e4 1e4}]
    harness::fails [list offset::figures [dict remove $values trip_code31]] "*trip_code31*"
    harness::fails [list offset::figures [dict remove $values gain]] "*gain points*"
}

harness::check "the deck's value file is read, and a garbled one fails" {
    set good [harness::table {{vmid_v 1.27} {trip_code16 1.2712} {trip_code0 1.2512} {trip_code31 1.2902}
        {gain 1e4} {gain 2e4} {gm_s 4.5e-05} {ota_current_a 1.35e-05} {dac_current_a 1.4e-06}
        {ibias_a 2e-06} {cout_f 6.3e-15}}]
    harness::near [dict get [offset::figures [post::read_values $good]] vos_mv] 1.2 1e-6 "offset from the file"
    harness::fails [list post::read_values [harness::table {{trip_code16 nan}}]] "*finite*"
    harness::fails [list post::read_values [harness::table {{trip_code16 1.27 V}}]] "*fields*"
    harness::fails [list post::read_values [harness::table {{trip_code16 failed}}]] "*finite*"
    harness::fails [list post::read_values /nonexistent/offset.txt] "*missing*"
    set twice [post::read_values [harness::table {{trip_code16 1.27} {trip_code16 1.28}}]]
    harness::fails [list post::value $twice trip_code16] "*2 times*"
}
