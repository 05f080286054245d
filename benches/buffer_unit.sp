Kilvane buffer sense mirror gain
.include $ROOT/circuits/bias.sp

* feed the supply and the bias current
vvin vin 0 {vdd}
iref vin ibias 2u
ven en_h 0 {vdd}
venb enb_h 0 0
xbias vin 0 ibias en_h enb_h vbn vbp bias

* hold GATE 1.5 V below VIN and run with 50 uA of sense current
xbuf vin 0 out gate sense run_h vbn vbp buffer
vgate gate 0 {vdd - 1.5}
isense vin sense 50u
vrun run_h 0 {vdd}
vout out 0 1

.control
set num_threads=1

* read the supply
op
let supply = v(vin)
set supply = "$&supply"

* find OUT where the follower takes all of GATE's current, as in regulation
* The measure is preset to 0 because a failed one keeps the old value.
echo "buffer_unit: regulating point"
dc vout 0 $supply 5m
let out_v = 0
meas dc out_v find v(out) when i(vgate)=0
if out_v = 0
  echo "buffer_unit: GATE current never crosses zero"
  quit 1
end
echo "out_v = $&out_v"
alter vout dc = $&out_v

* take GATE's current with and without the sense current
echo "buffer_unit: sense on"
op
let gate_on = i(vgate)
set gate_on = "$&gate_on"
echo "buffer_unit: sense off"
alter isense dc = 0
op
let gate_off = i(vgate)
let sense_gain = ($gate_on - gate_off) / 50u
echo "sense_gain = $&sense_gain"
.endc
.end
