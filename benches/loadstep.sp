Kilvane load step, 0.1 to 5 mA in 1 us
.include $ROOT/circuits/regulator.sp

* supplies and bench references
vin VIN 0 {vdd}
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

* output capacitor and load step, LOAD in mA
cout VOUT COUT 10n
resr COUT 0 10m
vload LOAD 0 pwl(0 0.1 20u 0.1 21u 5)
* The load fades out below 0.1 V, as a real one does, which keeps Newton's method away
* from a negative VOUT at the cold corner.
bload VOUT 0 i = v(LOAD) * 1m * tanh(v(VOUT) / 50m)

.control
* The enabled macro still has nodes held only by leakage (between open switches of the
* calibration path), and since the restart was added Newton's method ran to NaN at the
* operating point of some crossings and mismatch samples. Give each node a 1 TOhm path to
* ground, as the decks that start with EN low do; it draws picoamperes.
option rshunt=1e12
set num_threads=1

* TMAX of 50 ns lets the steady stretches take longer steps than the 5 ns cap that TSTEP
* alone sets; it moved the undershoot at ff_hot from 142.31 to 142.41 mV and cut a run
* from 73 to 13 CPU-seconds.
tran 5n 60u 0 50n
meas tran ibias avg i(vbias) from=15u to=19u
let ibias_ua = -ibias*1e6
echo "ibias_ua = $&ibias_ua"
linearize v(VOUT) v(LOAD)
wrdata loadstep.txt v(VOUT) v(LOAD)
.endc
.end
