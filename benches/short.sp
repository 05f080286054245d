Kilvane output short with the logic's retry
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/regulator.sp
.include $ROOT/circuits/kilvane.sp
.param removal=80.5u clock_cycles=200
.csparam tstop={removal + 42u}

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
* The clock runs to the end, because the retry counts its edges, unless clock_cycles
* stops it after READY.
vclk CLKS 0 pulse(0 {vlogic} 0.5u 5n 5n 495n 1u {clock_cycles})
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

* output capacitor and 10 uA load
* The load fades out below 0.1 V, as a real one does.
cout VOUT COUT 10n
resr COUT 0 10m
bload VOUT 0 i = 10u * tanh(v(VOUT) / 50m)

* 0.1 Ohm short from 30 us, 2.5 us after READY, to the removal, 10 ns edges
vshort SHORT 0 pwl(0 0 30u 0 30.01u 1 {removal} 1 {removal + 10n} 0)
bshort VOUT 0 i = v(VOUT) * v(SHORT) / 0.1

* Start the comparator's latch in one state, as a real power-up leaves it.
.ic v(xdut.xreg.xcore.q)=0 v(xdut.xreg.xcore.qb)={vdd}

.control
option rshunt=1e12
set num_threads=1
save v(SHORT) v(VOUT) v(xdut.xreg.OUT) v(xdut.xreg.xcore.LAG) v(xdut.xreg.GATE) v(xdut.LIMIT)
+ v(xdut.RUN) v(READY) v(CLK) i(vin) @n.xdut.xreg.xcore.xpass.xpass.nsg13_hv_pmos[ids]
+ @n.xdut.xreg.xcore.xsink.xsink.nsg13_hv_nmos[ids] v(xdut.xreg.xcore.HOLD_H)
tran 10n $&tstop 0 200n
let ivin = -i(vin)
let pass = @n.xdut.xreg.xcore.xpass.xpass.nsg13_hv_pmos[ids]
let sink = @n.xdut.xreg.xcore.xsink.xsink.nsg13_hv_nmos[ids]
linearize v(SHORT) v(VOUT) v(xdut.xreg.OUT) v(xdut.xreg.xcore.LAG) v(xdut.xreg.GATE) v(xdut.LIMIT) v(xdut.RUN) v(READY) v(CLK) ivin pass sink v(xdut.xreg.xcore.HOLD_H)
wrdata short.txt v(SHORT) v(VOUT) v(xdut.xreg.OUT) v(xdut.xreg.xcore.LAG) v(xdut.xreg.GATE) v(xdut.LIMIT) v(xdut.RUN) v(READY) v(CLK) ivin pass sink v(xdut.xreg.xcore.HOLD_H)
.endc
.end
