Kilvane error amplifier offset and trim
.param code=16

* feed the supply and the bias current
vvin vin 0 {vdd}
vota vin vin_ota 0
vdac vin vin_dac 0
ibias vin ibias 2u
rbias vin ibias 10meg
ven en_source 0 {vdd}
ren en_source en_h 10k
venb enb_source 0 0
renb enb_source enb_h 10k
xbias vin 0 ibias en_h enb_h vbn vbp bias

* place the amplifier and the trim DAC
xota vin_ota 0 inp inn out fold_a fold_b vbn vbp ota
xdac vin_dac 0 fold_a fold_b t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vbn vbp trim_dac

* hold INN at VREF and sweep INP
vref ref_source 0 1.27
rinn ref_source inn 10k
vinp inp_source 0 1.27
rinp inp_source inp 10k

* load OUT with the buffer gate, the comparator input and wiring
* The AC probe carries no DC and serves only the capacitance figure.
cbuffer out 0 20f
ccomparator out 0 100f
iprobe 0 out dc 0 ac 1

* drive the trim code as the level shifters do, at 0 or VIN
vt4 t4_source 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 t3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0_source 0 {vdd*(floor(code)-2*floor(code/2))}
vtb4 tb4_source 0 {vdd*(1-floor(code/16)+2*floor(code/32))}
vtb3 tb3_source 0 {vdd*(1-floor(code/8)+2*floor(code/16))}
vtb2 tb2_source 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
vtb1 tb1_source 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
vtb0 tb0_source 0 {vdd*(1-floor(code)+2*floor(code/2))}
rt4 t4_source t4 10k
rt3 t3_source t3 10k
rt2 t2_source t2 10k
rt1 t1_source t1 10k
rt0 t0_source t0 10k
rtb4 tb4_source tb4 10k
rtb3 tb3_source tb3 10k
rtb2 tb2_source tb2 10k
rtb1 tb1_source tb1 10k
rtb0 tb0_source tb0 10k

.control
set num_threads=1

* read the supply
op
let supply = v(vin)
set supply = "$&supply"

* find the centre code's trip point, coarse then fine
* Every measure is preset to 0 because a failed one keeps the old value.
echo "offset_trim: code 16"
dc vinp 1.2 1.34 100u
let coarse = 0
meas dc coarse find v(inp) when v(out)=1.27
if coarse = 0
  set failed
  let coarse = 1.27
end
let start = coarse - 2m
let stop = coarse + 2m
dc vinp $&start $&stop 1u
let cross = 0
let inp_low = 0
let inp_high = 0
let out_high = $supply - 0.8
meas dc cross find v(inp) when v(out)=1.27
meas dc inp_low find v(inp) when v(out)=0.7
meas dc inp_high find v(inp) when v(out)=$&out_high
if cross = 0 | inp_low = 0 | inp_high = 0
  set failed
end
set vos16 = "$&cross"
set inp_low = "$&inp_low"
set inp_high = "$&inp_high"

* take the DC gain at seven points from OUT = 0.7 V to VIN - 0.8 V
echo "offset_trim: gain"
set gain_min = 1e12
foreach fraction 0 0.1667 0.3333 0.5 0.6667 0.8333 1
  let point = $inp_low + $fraction * ($inp_high - $inp_low)
  alter vinp dc = $&point
  tf v(out) vinp
  let gain = abs(transfer_function)
  if gain < $gain_min
    set gain_min = "$&gain"
  end
  if $fraction = 0
    set gain_low = "$&gain"
  end
  if $fraction = 1
    set gain_high = "$&gain"
  end
end

* read the supply currents at the trip point
alter vinp dc = $vos16
op
let ota_current = i(vota)
let dac_current = i(vdac)
set ota_current = "$&ota_current"
set dac_current = "$&dac_current"

* take gm1 as the gain over the output resistance
tf v(out) vinp
let gm = abs(transfer_function) / abs(output_impedance_at_v(out))
set gm = "$&gm"

* take OUT's own capacitance at 1 MHz, less the 120 fF load
ac lin 1 1meg 1meg
let cout = imag(1 / v(out)) / (2 * pi * 1meg) - 120f
set cout = "$&cout"

* repeat the trip point at code 0; the mismatch sample stays across reset
echo "offset_trim: code 0"
alterparam code=0
reset
dc vinp 1.2 1.34 100u
let coarse = 0
meas dc coarse find v(inp) when v(out)=1.27
if coarse = 0
  set failed
  let coarse = 1.27
end
let start = coarse - 0.5m
let stop = coarse + 0.5m
dc vinp $&start $&stop 1u
let cross = 0
meas dc cross find v(inp) when v(out)=1.27
if cross = 0
  set failed
end
set vos0 = "$&cross"

* repeat it at code 31
echo "offset_trim: code 31"
alterparam code=31
reset
dc vinp 1.2 1.34 100u
let coarse = 0
meas dc coarse find v(inp) when v(out)=1.27
if coarse = 0
  set failed
  let coarse = 1.27
end
let start = coarse - 0.5m
let stop = coarse + 0.5m
dc vinp $&start $&stop 1u
let cross = 0
meas dc cross find v(inp) when v(out)=1.27
if cross = 0
  set failed
end
set vos31 = "$&cross"

* stop with failed figures if any measure found nothing
if $?failed
  echo "offset_trim: a measure found nothing"
  echo "vos_mv = failed"
  echo "trim_span_mv = failed"
  echo "gain_db = failed"
  quit 1
end

* print the figures, offsets as INP - INN at OUT = VMID
let vos_mv = ($vos16 - 1.27) * 1e3
let vos0_mv = ($vos0 - 1.27) * 1e3
let vos31_mv = ($vos31 - 1.27) * 1e3
let reach_down = abs(vos0_mv - vos_mv)
let reach_up = abs(vos31_mv - vos_mv)
let trim_span_mv = reach_down
if reach_up < reach_down
  let trim_span_mv = reach_up
end
let lsb_mv = (vos31_mv - vos0_mv) / 31
let gain_db = 20 * log10($gain_min)
let gain_db_low = 20 * log10($gain_low)
let gain_db_high = 20 * log10($gain_high)
let gm1_us = $gm * 1e6
let ota_current_ua = $ota_current * 1e6
let dac_current_ua = $dac_current * 1e6
let cout_ff = $cout * 1e15
echo "vos_mv = $&vos_mv"
echo "vos0_mv = $&vos0_mv"
echo "vos31_mv = $&vos31_mv"
echo "trim_span_mv = $&trim_span_mv"
echo "lsb_mv = $&lsb_mv"
echo "gain_db = $&gain_db"
echo "gain_db_low = $&gain_db_low"
echo "gain_db_high = $&gain_db_high"
echo "gm1_us = $&gm1_us"
echo "ota_current_ua = $&ota_current_ua"
echo "dac_current_ua = $&dac_current_ua"
echo "cout_ff = $&cout_ff"
.endc
.end
