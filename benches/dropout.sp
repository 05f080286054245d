Kilvane output at low supply and 10 mA
.include $ROOT/circuits/regulator.sp

* supplies and bench references
vin VIN 0 {vdd}
vddl VDDL 0 {vlogic}
vref VREFS 0 1.27
rref VREFS VREF 1k
ibias VIN IBIAS 2u
ribias VIN IBIAS 10meg

* regulating state, trim at mid code
vrun RUN 0 {vlogic}
vmil MIL 0 {vlogic}
vbyp SS_BYP 0 {vlogic}
ven EN 0 {vlogic}
vt4 T4 0 {vlogic}
vzero ZERO 0 0
xdut VIN VOUT 0 VREF IBIAS VDDL EN RUN ZERO ZERO MIL ZERO SS_BYP T4 ZERO ZERO ZERO ZERO CMP regulator

* output capacitor and load
cout VOUT 0 10n
iload VOUT 0 10m

.control
set num_threads=1
op
let vout = v(VOUT)
let gate = v(xdut.GATE)
let out = v(xdut.xcore.OUT)
echo "vout_v = $&vout"
echo "gate_v = $&gate"
echo "out_v = $&out"
.endc
.end
