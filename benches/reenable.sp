Kilvane re-enable with the output charged and 1.5 mA load
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/regulator.sp
.include $ROOT/circuits/kilvane.sp

* supplies; IBIAS has its own supply so VIN's current is the macro's alone
vin VIN 0 {vdd}
vbias VINB 0 {vdd}
vddl VDDL 0 {vlogic}
ibias VINB IBIAS 2u
ribias VINB IBIAS 10meg

* reference through its buffer's output resistance
vref VREFS 0 1.27
rref VREFS VREF 1k

* 1 MHz clock, and EN back high at 1 us after a short drop
vclk CLKS 0 pulse(0 {vlogic} 0.5u 5n 5n 495n 1u)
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

* output 55 us after release, the code, and VOUT when the loop is released
meas tran logic_supply find v(VDDL) at=1u
let half = logic_supply/2
meas tran t_release when v(xdut.RUN)=$&half rise=1
meas tran vout_at_release find v(VOUT) when v(xdut.RUN)=$&half rise=1
meas tran vout_final avg v(VOUT) from=73u to=75u
let last = length(time) - 1
let code = 16*(v(CODE4)[last] gt half) + 8*(v(CODE3)[last] gt half) + 4*(v(CODE2)[last] gt half)
+ + 2*(v(CODE1)[last] gt half) + (v(CODE0)[last] gt half)
let vout_error = abs(vout_final - 2.5)*1e3
let release_us = t_release*1e6
echo "vout_error_mv = $&vout_error"
echo "release_us = $&release_us"
echo "code = $&code"
.endc
.end
