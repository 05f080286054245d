Kilvane quiescent current at no load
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
vclk CLKS 0 pulse(0 {vlogic} 0.5u 5n 5n 495n 1u)
rclk CLKS CLK 100
ven ENS 0 pwl(0 0 1u 0 1.005u {vlogic})
ren ENS EN 100

* macro, with the output capacitor and no load
xdut VIN VOUT 0 VREF IBIAS VDDL CLK EN READY CODE4 CODE3 CODE2 CODE1 CODE0 kilvane
cout VOUT COUT 10n
resr COUT 0 10m

* Start the comparator's latch in one state, as a real power-up leaves it.
* A plain DC solution can leave the latch at its metastable point with EN low.
.ic v(xdut.xreg.xcore.q)=0 v(xdut.xreg.xcore.qb)={vdd}

.control
* Give the floating nodes of the disabled macro a path to ground so the
* operating point converges; 1 TOhm draws picoamperes, far below leakage.
option rshunt=1e12
set num_threads=1
* Give TMAX, because without it ngspice holds every step to TSTEP.
tran 10n 80u 0 500n
let ivin = -i(vin)
let ivddl = -i(vddl)
let ibias = -i(vbias)
linearize ivin ivddl ibias v(VOUT)
wrdata iq.txt ivin ivddl ibias v(VOUT)
.endc
.end
