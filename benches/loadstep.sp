Kilvane load step, 0.1 to 5 mA in 1 us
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

* output capacitor and load step, LOAD in mA
cout VOUT COUT 10n
resr COUT 0 10m
vload LOAD 0 pwl(0 0.1 20u 0.1 21u 5)
gload VOUT 0 LOAD 0 1m

.control
set num_threads=1
tran 5n 60u
linearize v(VOUT) v(LOAD)
wrdata loadstep.txt v(VOUT) v(LOAD)
.endc
.end
