Kilvane error amplifier offset and trim
.param code=16

* feed the supply and the bias current
vvin vin 0 {vdd}
vota vin vin_ota 0
vdac vin vin_dac 0
vbias vinb 0 {vdd}
* The 2 uA source loses its current within about 0.2 V of its supply, as a real one does.
bbias vinb ibias i = 2u * tanh(v(vinb, ibias) / 0.1)
ven en_source 0 {vdd}
ren en_source en_h 10k
venb enb_source 0 0
renb enb_source enb_h 10k
xbias vin 0 ibias en_h enb_h vbn vbp bias

* place the amplifier and the trim DAC
xota vin_ota 0 inp inn out fold_a fold_b vbn vbp ota
xdac vin_dac 0 fold_a fold_b t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 run runb vbn vbp trim_dac

* steer the half unit as in calibration
vrun run 0 0
vrunb runb 0 {vdd}

* hold INN at VREF and sweep INP
vref ref_source 0 1.27
rinn ref_source inn 10k
vinp inp_source 0 1.27
rinp inp_source inp 10k

* load OUT with the buffer, the comparator input and wiring
* The buffer runs as it does while regulating, so its wind-up clamp is attached to OUT
* through the gain steps up to VIN - 0.8 V. The AC probe carries no DC and serves only
* the capacitance figure.
xbuffer vin 0 out gate sense vin vbn vbp buffer
cgate gate 0 12p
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

* Allow more Newton steps a sweep point, because at ss_cold the end codes otherwise
* fall back to source stepping and the transient op where OUT swings. Set it
* here rather than in the control block, since reset drops that.
.option itl2=500

.control
set num_threads=1

* read the supply
op
let supply = v(vin)
set supply = "$&supply"
echo "vmid_v 1.27" > offset.txt

* find the centre code's trip point, coarse then fine
* Every measure is preset to 0 because a failed one keeps the old value.
echo "offset_trim: code 16"
dc vinp 1.2 1.34 500u
let coarse = 0
meas dc coarse find v(inp) when v(out)=1.27
if coarse = 0
  set failed
  let coarse = 1.27
end
let start = coarse - 2m
let stop = coarse + 2m
dc vinp $&start $&stop 5u
let cross = 0
let inp_low = 0
let inp_high = 0
let out_high = $supply - 0.8
meas dc cross find v(inp) when v(out)=1.27
meas dc inp_low find v(inp) when v(out)=0.7
meas dc inp_high find v(inp) when v(out)=$&out_high
if cross = 0 | inp_low = 0 | inp_high = 0
  set failed
else
  echo "trip_code16 $&cross" >> offset.txt
end
set trip16 = "$&cross"
set inp_low = "$&inp_low"
set inp_high = "$&inp_high"

* take the DC gain at seven points from OUT = 0.7 V to VIN - 0.8 V
echo "offset_trim: gain"
foreach fraction 0 0.1667 0.3333 0.5 0.6667 0.8333 1
  let point = $inp_low + $fraction * ($inp_high - $inp_low)
  alter vinp dc = $&point
  tf v(out) vinp
  let gain = transfer_function
  echo "gain $&gain" >> offset.txt
end

* read the supply currents at the trip point
alter vinp dc = $trip16
op
let ota_current = i(vota)
let dac_current = i(vdac)
let ibias_current = -i(vbias)
echo "ota_current_a $&ota_current" >> offset.txt
echo "dac_current_a $&dac_current" >> offset.txt
echo "ibias_a $&ibias_current" >> offset.txt

* take gm1 as the gain over the output resistance
tf v(out) vinp
let gm = abs(transfer_function) / abs(output_impedance_at_v(out))
echo "gm_s $&gm" >> offset.txt

* take the capacitance on OUT at 1 MHz, the buffer's input included, less the 100 fF load
ac lin 1 1meg 1meg
let cout = imag(1 / v(out)) / (2 * pi * 1meg) - 100f
echo "cout_f $&cout" >> offset.txt

* repeat the trip point at codes 0 and 31; the mismatch sample stays across reset
foreach trim 0 31
  echo "offset_trim: code $trim"
  alterparam code=$trim
  reset
  dc vinp 1.2 1.34 500u
  let coarse = 0
  meas dc coarse find v(inp) when v(out)=1.27
  if coarse = 0
    set failed
    let coarse = 1.27
  end
  let start = coarse - 1.5m
  let stop = coarse + 1.5m
  dc vinp $&start $&stop 10u
  let cross = 0
  meas dc cross find v(inp) when v(out)=1.27
  if cross = 0
    set failed
  else
    echo "trip_code$trim $&cross" >> offset.txt
  end
end

* stop with no trip point written if any measure found nothing
if $?failed
  echo "offset_trim: a measure found nothing"
  quit 1
end
.endc
.end
