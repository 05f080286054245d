Kilvane load release, 10 mA to a light load
.include $ROOT/circuits/regulator.sp
.param edge=1u light=0.01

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

* output capacitor and load release at 10 us, LOAD in mA
cout VOUT COUT 10n
resr COUT 0 10m
vload LOAD 0 pwl(0 10 10u 10 {10u+edge} {light})
* The load fades out below 0.1 V, as a real one does, which keeps Newton's method away
* from a negative VOUT at the cold corner.
bload VOUT 0 i = v(LOAD) * 1m * tanh(v(VOUT) / 50m)

* Start the operating point near regulation, because the wind-up detector's
* high-gain node stops Newton's method at some crossings without it.
.nodeset v(VOUT)=2.5 v(xdut.xcore.xbuf.WINDUP)=0

.control
* The enabled macro still has nodes held only by leakage (between open switches of the
* calibration path), and since the restart was added Newton's method ran to NaN at the
* operating point of some crossings and mismatch samples. Give each node a 1 TOhm path to
* ground, as the decks that start with EN low do; it draws picoamperes.
option rshunt=1e12
set num_threads=1
save v(VOUT) v(LOAD) v(xdut.OUT) v(xdut.xcore.LAG) v(xdut.GATE) i(vbias) @n.xdut.xcore.xsink.xsink.nsg13_hv_nmos[ids]

* The run ends at 62 us, so the light load lasts just over the 50 us that the post
* script asks for.
echo "release: 10 mA to the light load"
tran 5n 62u 0 200n
meas tran ibias avg i(vbias) from=5u to=9u
let ibias_ua = -ibias*1e6
echo "ibias_ua = $&ibias_ua"
let sink = @n.xdut.xcore.xsink.xsink.nsg13_hv_nmos[ids]
linearize v(VOUT) v(LOAD) v(xdut.OUT) v(xdut.xcore.LAG) v(xdut.GATE) sink
wrdata release.txt v(VOUT) v(LOAD) v(xdut.OUT) v(xdut.xcore.LAG) v(xdut.GATE) sink
.endc
.end
