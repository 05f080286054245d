Kilvane supply rejection at 10 mA
.include $ROOT/circuits/regulator.sp

* supplies and bench references, ripple on VIN
vin VIN 0 dc {vdd} ac 1
vddl VDDL 0 {vlogic}
vref VREFS 0 1.27
rref VREFS VREF 1k
vbias VINB 0 {vdd}
* The 2 uA source loses its current within about 0.2 V of its supply, as a real one does.
bbias VINB IBIAS i = 2u * tanh(v(VINB, IBIAS) / 0.1)

* regulating state, trim at mid code
vrun RUN 0 {vlogic}
vmil MIL 0 {vlogic}
vbyp SS_BYP 0 {vlogic}
ven EN 0 {vlogic}
vt4 T4 0 {vlogic}
vzero ZERO 0 0
xdut VIN VOUT 0 VREF IBIAS VDDL EN RUN ZERO ZERO MIL ZERO SS_BYP T4 ZERO ZERO ZERO ZERO CMP LIMIT regulator

* output capacitor and load
cout VOUT COUT 10n
resr COUT 0 10m
* The load fades out below 0.1 V, as a real one does, which keeps Newton's method away
* from a negative VOUT at the cold corner.
bload VOUT 0 i = 10m * tanh(v(VOUT) / 50m)

.control
* The enabled macro still has nodes held only by leakage (between open switches of the
* calibration path), and since the restart was added Newton's method ran to NaN at the
* operating point of some crossings and mismatch samples. Give each node a 1 TOhm path to
* ground, as the decks that start with EN low do; it draws picoamperes.
option rshunt=1e12
set num_threads=1
op
let vout_dc = v(VOUT)
let ibias_ua = -i(vbias)*1e6
echo "vout_op_v = $&vout_dc"
echo "ibias_ua = $&ibias_ua"
ac dec 20 100 10meg
wrdata psrr.txt v(VOUT)
.endc
.end
