Kilvane start-up, calibration and load step
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/regulator.sp
.include $ROOT/circuits/kilvane.sp

* supplies; IBIAS has its own supply so VIN's current is the macro's alone
vin VIN 0 {vdd}
vbias VINB 0 {vdd}
vddl VDDL 0 {vlogic}
* The 2 uA source loses its current within about 0.2 V of its supply, as a real one does.
bbias VINB IBIAS i = 2u * tanh(v(VINB, IBIAS) / 0.1)

* reference through its buffer's output resistance
vref VREFS 0 1.27
rref VREFS VREF 1k

* 1 MHz clock and enable at 1 us, 5 ns edges through 100 Ohm
* The clock stops low after 29 cycles (at 29 us), one cycle after READY, as the datasheet
* allows, because its edges after READY took 40% of the run's time.
vclk CLKS 0 pulse(0 {vlogic} 0.5u 5n 5n 495n 1u 29)
rclk CLKS CLK 100
ven ENS 0 pwl(0 0 1u 0 1.005u {vlogic})
ren ENS EN 100

* macro
xdut VIN VOUT 0 VREF IBIAS VDDL CLK EN READY CODE4 CODE3 CODE2 CODE1 CODE0 kilvane
cready READY 0 10f
ccode4 CODE4 0 10f
ccode3 CODE3 0 10f
ccode2 CODE2 0 10f
ccode1 CODE1 0 10f
ccode0 CODE0 0 10f

* output capacitor and load: 10 uA, then step_load mA from 60 us with a 1 us edge
* LOAD is the load in mA, written out for the figures. The load fades out below
* 0.1 V, as a real one does, so that it cannot drive VOUT negative while EN is low.
* start_ohms adds a resistor from time zero: 250 Ohm with step_load at 0.01 is a
* start-up into 10 mA that keeps its load to the end.
.param start_ohms=1e12 step_load=10
cout VOUT COUT 10n
resr COUT 0 10m
vload LOAD 0 pwl(0 0.01 60u 0.01 61u {step_load})
bload VOUT 0 i = v(LOAD) * 1m * tanh(v(VOUT) / 50m)
rstart VOUT 0 {start_ohms}

* Start the comparator's latch in one state, as a real power-up leaves it.
* A plain DC solution can leave the latch at its metastable point with EN low.
.ic v(xdut.xreg.xcore.q)=0 v(xdut.xreg.xcore.qb)={vdd}

.control
* Give the floating nodes of the disabled macro a path to ground so the
* operating point converges; 1 TOhm draws picoamperes, far below leakage.
option rshunt=1e12
set num_threads=1

* written vectors and the sink's current
save v(VOUT) v(xdut.xreg.GATE) v(xdut.xreg.OUT) v(EN) v(xdut.RUN) v(LOAD) i(vin) i(vbias)
save v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(READY) v(CLK)
save @n.xdut.xreg.xcore.xsink.xsink.nsg13_hv_nmos[ids]

* TMAX of 500 ns lets the quiet stretches take long steps. Against the 10 ns cap it moved
* the output error by at most 16 uV, inside what reltol allows on a 2.5 V node.
tran 10n 115u 0 500n
let ivin = -i(vin)
meas tran ibias avg i(vbias) from=55u to=59u
let ibias_ua = -ibias*1e6
echo "ibias_ua = $&ibias_ua"

* sink current, drain to source
let sink = @n.xdut.xreg.xcore.xsink.xsink.nsg13_hv_nmos[ids]
linearize v(VOUT) v(xdut.xreg.GATE) v(xdut.xreg.OUT) v(EN) v(xdut.RUN) v(LOAD) ivin v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(READY) v(CLK) sink
wrdata startup.txt v(VOUT) v(xdut.xreg.GATE) v(xdut.xreg.OUT) v(EN) v(xdut.RUN) v(LOAD) ivin v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(READY) v(CLK) sink
.endc
.end
