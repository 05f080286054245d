Kilvane error amplifier DC gain
.include $ROOT/circuits/bias.sp

* feed the supply and the bias current
vvin vin 0 {vdd}
iref vin ibias 2u
ven en_h 0 {vdd}
venb enb_h 0 0
xbias vin 0 ibias en_h enb_h vbn vbp bias

* hold INN at VREF and sweep INP
xota vin 0 inp inn out fold_a fold_b vbn vbp ota
vinn inn 0 1.27
vinp inp 0 1.27

.control
set num_threads=1

* read the supply
op
let supply = v(vin)
set supply = "$&supply"

* find the trip point, coarse then fine
* Every measure is preset to 0 because a failed one keeps the old value.
echo "ota_gain: trip point"
dc vinp 1.2 1.34 100u
let coarse = 0
meas dc coarse find v(inp) when v(out)=1.27
if coarse = 0
  echo "ota_gain: OUT never reaches 1.27 V"
  quit 1
end
let start = coarse - 2m
let stop = coarse + 2m
dc vinp $&start $&stop 0.5u
let out_high = $supply - 0.8
let cross = 0
let inp_low = 0
let inp_high = 0
meas dc cross find v(inp) when v(out)=1.27
meas dc inp_low find v(inp) when v(out)=0.7
meas dc inp_high find v(inp) when v(out)=$&out_high
if cross = 0 | inp_low = 0 | inp_high = 0
  echo "ota_gain: OUT does not span 0.7 V to VIN - 0.8 V"
  quit 1
end
set cross = "$&cross"
set inp_low = "$&inp_low"
set inp_high = "$&inp_high"

* take the gain at the trip point
echo "ota_gain: gain"
alter vinp dc = $cross
tf v(out) vinp
let gain_mid_db = 20 * log10(abs(transfer_function))
set gain_mid_db = "$&gain_mid_db"
echo "gain_mid_db = $gain_mid_db"

* take the least gain over thirteen points from OUT = 0.7 V to VIN - 0.8 V
set gain_db = $gain_mid_db
foreach fraction 0 0.0833 0.1667 0.25 0.3333 0.4167 0.5 0.5833 0.6667 0.75 0.8333 0.9167 1
  let point = $inp_low + $fraction * ($inp_high - $inp_low)
  alter vinp dc = $&point
  tf v(out) vinp
  let gain_point_db = 20 * log10(abs(transfer_function))
  if gain_point_db < $gain_db
    set gain_db = "$&gain_point_db"
  end
end
echo "gain_db = $gain_db"
.endc
.end
