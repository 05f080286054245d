Kilvane disabled state
.include $ROOT/circuits/regulator.sp

* supplies and bench references; IBIAS has its own supply so VIN's current is the macro's alone
* EN and every control are low, as the logic leaves them
vin VIN 0 {vdd}
vddl VDDL 0 {vlogic}
vref VREFS 0 1.27
rref VREFS VREF 1k
vbias VINB 0 {vdd}
* The 2 uA source loses its current within about 0.2 V of its supply, as a real one does.
bbias VINB IBIAS i = 2u * tanh(v(VINB, IBIAS) / 0.1)
vzero ZERO 0 0
xdut VIN VOUT 0 VREF IBIAS VDDL ZERO ZERO ZERO ZERO ZERO ZERO ZERO
+ ZERO ZERO ZERO ZERO ZERO CMP LIMIT regulator

* output capacitor, no load
cout VOUT 0 10n

* Start the comparator's latch in one state, as a real power-up leaves it.
* A plain DC solution finds the latch's metastable point at ss_cold and ff_hot.
.ic v(xdut.xcore.q)=0 v(xdut.xcore.qb)=2.9

.control
set num_threads=1
* Give the floating nodes of the disabled macro a path to ground so the
* operating point converges; 1 TOhm draws picoamperes, far below leakage.
option rshunt=1e12

* The operating point is where a long dwell with EN low ends; the short
* transient releases the latch from its initial condition.
tran 0.1u 10u
meas tran vout find v(VOUT) at=10u
let drive = v(VIN) - v(xdut.GATE)
meas tran gate_drive find drive at=10u
meas tran supply find i(vin) at=10u
let supply_ua = -supply*1e6
meas tran ibias_pin find v(IBIAS) at=10u
meas tran ibias find i(vbias) at=10u
let ibias_ua = -ibias*1e6
echo "vout_v = $&vout"
echo "ibias_pin_v = $&ibias_pin"
echo "ibias_ua = $&ibias_ua"
echo "gate_drive_v = $&gate_drive"
echo "supply_ua = $&supply_ua"
.endc
.end
