Kilvane loop gain at the buffer input and at the pass gate
.include $ROOT/circuits/regulator_core.sp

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

* regulator with its pass gate and buffer input opened for injection
xdut VIN VOUT 0 VREF IBIAS VDDL EN RUN ZERO ZERO MIL ZERO SS_BYP T4 ZERO ZERO ZERO ZERO CMP
+ GATE_BUF GATE_PASS OUT_AMP OUT_FOLLOW FB VREF FB OUT_AMP LIMIT_DRIVE LIMIT_DRIVE LIMIT VIN regulator_core

* break at the buffer input, between OUT and the follower's gate
* Every path of the regulation loop is cut here while the buffer's own sense loop stays closed.
vinj_out OUT_FOLLOW OUT_AMP dc 0 ac {out_voltage}
iinj_out 0 OUT_FOLLOW dc 0 ac {out_current}

* break at the pass gate, the pass and sense gates and the hold switch on the injected side
vinj_gate GATE_PASS GATE_BUF dc 0 ac {gate_voltage}
iinj_gate 0 GATE_PASS dc 0 ac {gate_current}

* output capacitor, load and output impedance probe
cout VOUT COUT 10n
resr COUT 0 10m
* The load fades out below 0.1 V, as a real one does, which keeps Newton's method away
* from a negative VOUT at the cold corner.
bload VOUT 0 i = {iload} * tanh(v(VOUT) / 50m)
iprobe 0 VOUT dc 0 ac {probe_current}

.param out_voltage=1 out_current=0 gate_voltage=0 gate_current=0 probe_current=0

* Start the operating point near regulation, because the wind-up detector's
* high-gain node stops Newton's method at some crossings without it.
.nodeset v(VOUT)=2.5 v(xdut.xbuf.WINDUP)=0

.control
* The enabled macro still has nodes held only by leakage (between open switches of the
* calibration path), and since the restart was added Newton's method ran to NaN at the
* operating point of some crossings and mismatch samples. Give each node a 1 TOhm path to
* ground, as the decks that start with EN low do; it draws picoamperes.
option rshunt=1e12
set num_threads=1
op
let vout_dc = v(VOUT)
let out_dc = v(OUT_AMP)
let ibias_ua = -i(vbias)*1e6
echo "vout_op_v = $&vout_dc"
echo "out_op_v = $&out_dc"
echo "ibias_ua = $&ibias_ua"

* voltage injection at the buffer input
echo "stability: buffer input, voltage"
ac dec 20 10 100meg
let tv = -v(OUT_AMP)/v(OUT_FOLLOW)

* current injection at the buffer input
echo "stability: buffer input, current"
alterparam out_voltage=0
alterparam out_current=1
reset
ac dec 20 10 100meg
let ti = ac2.i(vinj_out)/(1 - ac2.i(vinj_out))
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata loopgain_out.txt tloop

* voltage injection at the pass gate
echo "stability: pass gate, voltage"
alterparam out_current=0
alterparam gate_voltage=1
reset
ac dec 20 10 100meg
let tv = -v(GATE_BUF)/v(GATE_PASS)

* current injection at the pass gate
echo "stability: pass gate, current"
alterparam gate_voltage=0
alterparam gate_current=1
reset
ac dec 20 10 100meg
let ti = ac4.i(vinj_gate)/(1 - ac4.i(vinj_gate))
let tloop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
wrdata loopgain_gate.txt tloop

* closed-loop output impedance against the capacitor's own
echo "stability: output impedance"
alterparam gate_current=0
alterparam probe_current=1
reset
ac dec 20 10 100meg
let zcap = 10m + 1/j(2*pi*frequency*10n)
let zratio = v(VOUT)/zcap
wrdata zout.txt zratio
.endc
.end
