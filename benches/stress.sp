Kilvane device stress while regulating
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

* output capacitor and load
cout VOUT 0 10n
* The load fades out below 0.1 V, as a real one does.
bload VOUT 0 i = {iload} * tanh(v(VOUT) / 50m)
.nodeset v(VOUT)=2.5 v(xdut.xcore.xbuf.WINDUP)=0

.control
set num_threads=1

* Give every node a 1 TOhm path to ground, so that the operating point converges where the
* output cannot regulate (the sink held on at ss_cold and 10 mA, against the current limit).
* It draws picoamperes, far below leakage.
option rshunt=1e12
echo "stress: operating point"
op
let vout = v(VOUT)
echo "vout_v = $&vout"

* overshoot sink and its detector while regulating
let sink_idle_na = @n.xdut.xcore.xsink.xsink.nsg13_hv_nmos[ids]*1e9
let sink_detector_ua = abs(@n.xdut.xcore.xsink.xtail.nsg13_hv_pmos[ids])*1e6
echo "sink_idle_na = $&sink_idle_na"
echo "sink_detector_ua = $&sink_detector_ua"

* write every device's current and voltages for the post script
show n : ids vds vgs > stress.txt
.endc
.end
