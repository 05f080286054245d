Kilvane trim DAC unit current
.include $ROOT/circuits/bias.sp

* feed the supply and the bias current
vvin vin 0 {vdd}
iref vin ibias 2u
ven en_h 0 {vdd}
venb enb_h 0 0
xbias vin 0 ibias en_h enb_h vbn vbp bias

* hold both folding nodes at 0.4 V, as the amplifier's cascode bias does
xdac vin 0 fold_a fold_b t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 run runb vbn vbp trim_dac
vfold_a fold_a 0 0.4
vfold_b fold_b 0 0.4

* steer every bit and the half unit into FOLD_B
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vtb4 tb4 0 {vdd}
vtb3 tb3 0 {vdd}
vtb2 tb2 0 {vdd}
vtb1 tb1 0 {vdd}
vtb0 tb0 0 {vdd}
vrun run 0 0
vrunb runb 0 {vdd}

.control
set num_threads=1

* read FOLD_A at code 0
echo "trim_dac_unit: code 0"
op
let supply = v(vin)
set supply = "$&supply"
let zero = i(vfold_a)
set zero = "$&zero"

* steer bit 0 into FOLD_A
echo "trim_dac_unit: code 1"
alter vt0 dc = $supply
alter vtb0 dc = 0
op
let lsb_na = (i(vfold_a) - $zero) * 1e9
echo "lsb_na = $&lsb_na"

* steer every bit into FOLD_A for the full scale
echo "trim_dac_unit: code 31"
foreach bit 4 3 2 1
  alter vt$bit dc = $supply
  alter vtb$bit dc = 0
end
op
let full_scale_na = (i(vfold_a) - $zero) * 1e9
let full_scale_lsb = full_scale_na / 31
echo "full_scale_na = $&full_scale_na"
echo "full_scale_lsb = $&full_scale_lsb"
.endc
.end
