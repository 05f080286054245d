# Kilvane logic constraints

# Name the period clk_period, which the platform also reads for synthesis
set clk_period 1000
set port_delay [expr {0.1 * $clk_period}]

# Clock
create_clock -name clk -period $clk_period [get_ports clk]

# Derate by 5% both ways
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budget the data ports
set_input_delay -max $port_delay -clock clk [get_ports {cmp limit}]
set_input_delay -min 0 -clock clk [get_ports {cmp limit}]
set_output_delay -max $port_delay -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# Time the release of EN against clk
# EN is asynchronous to clk and clears every flop at once. It is given the same port budget as
# the data inputs, so that recovery and removal are timed at every flop and the reset net is
# built to release them all before the next clock edge. A release that misses recovery can only
# upset en_meta, because every other flop then loads its own reset value.
set_input_delay -max $port_delay -clock clk [get_ports en]
set_input_delay -min 0 -clock clk [get_ports en]

# Find the strobe gate
set enable_pins [get_pins -of_objects [get_nets strobe_gate] -filter "direction == input"]
if {[llength $enable_pins] != 1} {
    error "strobe_gate drives [llength $enable_pins] gate inputs, not exactly one"
}
set enable_pin [lindex $enable_pins 0]
set clock_pin {}
foreach pin [get_pins -of_objects [get_cells -of_objects $enable_pin] -filter "direction == input"] {
    if {[get_full_name $pin] ne [get_full_name $enable_pin]} { lappend clock_pin $pin }
}
if {[llength $clock_pin] != 1} {
    error "the strobe gate has [llength $clock_pin] clock inputs, not exactly one"
}

# Check the gate's enable against clk at the gate
# OpenSTA infers a clock-gating check only where the gated clock reaches a register clock pin,
# and this one drives the strobe port alone. The same check is set here as a data check, so
# strobe_gate must settle before clk rises at the gate and hold until clk has fallen there.
set_data_check -rise_from $clock_pin -to $enable_pin -setup 0
set_data_check -fall_from $clock_pin -to $enable_pin -hold 0

# Move the data checks onto the right edges
# OpenSTA times a data check within one cycle, against the rise before the falling edge that
# launches strobe_gate. These move setup to the next rise and hold onto that same falling edge.
set_multicycle_path -setup 1 -to $enable_pin
set_multicycle_path -hold -1 -to $enable_pin
