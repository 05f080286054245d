Kilvane supply rejection at 10 mA
.include $ROOT/circuits/regulator.sp

* supplies and bench references, ripple on VIN
vin VIN 0 dc {vdd} ac 1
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
cout VOUT COUT 10n
resr COUT 0 10m
iload VOUT 0 10m

.control
set num_threads=1
op
let vout_dc = v(VOUT)
echo "vout_op_v = $&vout_dc"
ac dec 20 100 10meg
meas ac ripple_100k find vdb(VOUT) at=100k
meas ac ripple_10k find vdb(VOUT) at=10k
meas ac ripple_1meg find vdb(VOUT) at=1meg
let psrr = -ripple_100k
let psrr10k = -ripple_10k
let psrr1m = -ripple_1meg
echo "psrr_db = $&psrr"
echo "psrr_10k_db = $&psrr10k"
echo "psrr_1meg_db = $&psrr1m"
.endc
.end
