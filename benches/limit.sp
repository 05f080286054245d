Kilvane current limit with the controls held
.include $ROOT/circuits/regulator_core.sp

* supplies and bench references
vin VIN 0 {vdd}
vddl VDDL 0 {vlogic}
vref VREFS 0 1.27
rref VREFS VREF 1k
vbias VINB 0 {vdd}
* The 2 uA source loses its current within about 0.2 V of its supply, as a real one does.
bbias VINB IBIAS i = 2u * tanh(v(VINB, IBIAS) / 0.1)

* regulating state, trim at mid code, the restart held off so that the limit holds
vrun RUN 0 {vlogic}
vmil MIL 0 {vlogic}
vbyp SS_BYP 0 {vlogic}
ven EN 0 {vlogic}
vt4 T4 0 {vlogic}
vzero ZERO 0 0
xdut VIN VOUT 0 VREF IBIAS VDDL EN RUN ZERO ZERO MIL ZERO SS_BYP T4 ZERO ZERO ZERO ZERO CMP
+ GATE GATE OUT OUT FB VREF FB OUT COMPARE PULL_GATE LIMIT 0 regulator_core

* break the limit's loop at the pull device's gate
vinj PULL_GATE COMPARE dc 0 ac 0
iinj 0 PULL_GATE dc 0 ac 0

* output capacitor and light load
cout VOUT COUT 10n
resr COUT 0 10m
* The load fades out below 0.1 V, as a real one does, which keeps Newton's method away
* from a negative VOUT at the cold corner.
bload VOUT 0 i = 10u * tanh(v(VOUT) / 50m)

* 0.1 Ohm short from 10 us to 60 us, 10 ns edges
* HOLD keeps the short on for the operating point of the loop-gain runs.
vshort SHORT 0 pwl(0 0 10u 0 10.01u 1 60u 1 60.01u 0)
vhold HOLD 0 dc 0
bshort VOUT 0 i = v(VOUT) * max(v(SHORT), v(HOLD)) / 0.1

* Start the operating point near regulation, because the wind-up detector's
* high-gain node stops Newton's method at some crossings without it.
.nodeset v(VOUT)=2.5 v(xdut.xbuf.WINDUP)=0

.control
set num_threads=1
save v(SHORT) v(VOUT) v(OUT) v(GATE) v(LIMIT) v(xdut.LAG) i(vin) @n.xdut.xpass.xpass.nsg13_hv_pmos[ids]
+ v(PULL_GATE) v(COMPARE) i(vinj)
+ @n.xdut.xlimit.xreference.nsg13_hv_pmos[ids] @n.xdut.xlimit.xpull.nsg13_hv_pmos[ids]
+ @n.xdut.xlimit.xflag.nsg13_hv_pmos[ids] @n.xdut.xlimit.xrun_off.nsg13_hv_pmos[ids]

* The run ends 30 us after the short is removed, long enough for the peak. CELL is the
* limit's own current from VIN.
echo "limit: regulating, shorted at 10 us, released at 60 us"
tran 5n 90u 0 100n
let pass = @n.xdut.xpass.xpass.nsg13_hv_pmos[ids]
let supply = -i(vin)
let cell = abs(@n.xdut.xlimit.xreference.nsg13_hv_pmos[ids]) + abs(@n.xdut.xlimit.xpull.nsg13_hv_pmos[ids])
+ + abs(@n.xdut.xlimit.xflag.nsg13_hv_pmos[ids]) + abs(@n.xdut.xlimit.xrun_off.nsg13_hv_pmos[ids])
linearize v(SHORT) v(VOUT) v(OUT) v(xdut.LAG) v(GATE) v(LIMIT) pass supply cell
wrdata limit.txt v(SHORT) v(VOUT) v(OUT) v(xdut.LAG) v(GATE) v(LIMIT) pass supply cell

* hold the short for the loop gain
echo "limit: operating point, shorted"
alter vhold dc = 1
op
let pass_op_ma = @n.xdut.xpass.xpass.nsg13_hv_pmos[ids] * 1e3
let vout_op_v = v(VOUT)
echo "pass_op_ma = $&pass_op_ma"
echo "vout_short_v = $&vout_op_v"

* The injections are switched with alter, because a reset would also undo the short.
* The voltage run is found again through $curplot.

* inject a voltage at the pull device's gate
echo "limit: loop, voltage"
alter vinj acmag = 1
ac dec 20 100 1g
let tv = -v(COMPARE)/v(PULL_GATE)
set voltage_run = $curplot

* inject a current at the pull device's gate
echo "limit: loop, current"
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 100 1g
let ti = i(vinj)/(1 - i(vinj))
let tloop = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
wrdata limit_loop.txt tloop

* drop RUN, then EN, with the short held, and read the limit at the end of each run
* Give the floating nodes of the stopped macro a path to ground, as the disabled bench
* does, or the operating points with RUN or EN low do not converge at every corner.
echo "limit: RUN low, shorted"
option rshunt=1e12
alter iinj acmag = 0
alter vrun dc = 0
tran 10n 5u
let cell = abs(@n.xdut.xlimit.xreference.nsg13_hv_pmos[ids]) + abs(@n.xdut.xlimit.xpull.nsg13_hv_pmos[ids])
+ + abs(@n.xdut.xlimit.xflag.nsg13_hv_pmos[ids]) + abs(@n.xdut.xlimit.xrun_off.nsg13_hv_pmos[ids])
let limit_run_low_na = cell[length(cell) - 1] * 1e9
let flag_run_low_v = v(LIMIT)[length(cell) - 1]
echo "limit_run_low_na = $&limit_run_low_na"
echo "flag_run_low_v = $&flag_run_low_v"

echo "limit: EN low, shorted"
alter ven dc = 0
tran 10n 5u
let cell = abs(@n.xdut.xlimit.xreference.nsg13_hv_pmos[ids]) + abs(@n.xdut.xlimit.xpull.nsg13_hv_pmos[ids])
+ + abs(@n.xdut.xlimit.xflag.nsg13_hv_pmos[ids]) + abs(@n.xdut.xlimit.xrun_off.nsg13_hv_pmos[ids])
let limit_en_low_na = cell[length(cell) - 1] * 1e9
let flag_en_low_v = v(LIMIT)[length(cell) - 1]
echo "limit_en_low_na = $&limit_en_low_na"
echo "flag_en_low_v = $&flag_en_low_v"
.endc
.end
