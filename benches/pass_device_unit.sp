Kilvane pass device sense ratio

* bias the pass device and its sense copy at 0.3 V drop with 1 V of gate drive
vvin vin 0 {vdd}
vgate gate 0 {vdd - 1.0}
vvout vout 0 {vdd - 0.3}
vsense sense 0 {vdd - 0.3}
vhold hold_l 0 {vdd}
xdut vin gate vout sense hold_l pass_device

.control
set num_threads=1

* read the pass and sense currents with the hold switch off
echo "pass_device_unit: hold off"
op
let i_pass_ma = i(vvout) * 1e3
let i_sense_ua = i(vsense) * 1e6
let sense_ratio = i(vvout) / i(vsense)
echo "i_pass_ma = $&i_pass_ma"
echo "i_sense_ua = $&i_sense_ua"
echo "sense_ratio = $&sense_ratio"

* turn the hold switch on and read what it pulls from the gate source
echo "pass_device_unit: hold on"
alter vhold dc = 0
op
let i_hold_ma = i(vgate) * 1e3
echo "i_hold_ma = $&i_hold_ma"
.endc
.end
