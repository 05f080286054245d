Kilvane re-enable with the output charged and 1.5 mA load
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

* 1 MHz clock, and EN back high at 1 us after a short drop
* The clock stops low after 29 cycles, after READY, as the datasheet allows, because its
* edges took most of the run's time.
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

* output capacitor still charged from regulating, and a steady 1.5 mA load
* VOUT then falls at 0.15 V/us through the whole search. The load fades out
* below 0.1 V, as a real one does.
cout VOUT COUT 10n
resr COUT 0 10m
bload VOUT 0 i = 1.5m * tanh(v(VOUT) / 50m)
.ic v(VOUT)=2.5 v(COUT)=2.5 v(xdut.xreg.xcore.q)=0 v(xdut.xreg.xcore.qb)=2.9

.control
set num_threads=1
* Give the floating nodes of the disabled macro a path to ground so the
* operating point converges; 1 TOhm draws picoamperes, far below leakage.
option rshunt=1e12
tran 10n 75u
let ibias = -i(vbias)
linearize v(VOUT) v(xdut.RUN) ibias v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
wrdata reenable.txt v(VOUT) v(xdut.RUN) ibias v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
.endc
.end
