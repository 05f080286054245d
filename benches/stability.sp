Kilvane loop gain at the pass gate
.include $ROOT/circuits/regulator_core.sp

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

* regulator with its pass gate opened for injection
xdut VIN VOUT 0 VREF IBIAS VDDL EN RUN ZERO ZERO MIL ZERO SS_BYP T4 ZERO ZERO ZERO ZERO CMP
+ GATE_BUF GATE_PASS regulator_core

* loop break, Middlebrook's double injection at the pass gate
* the pass and sense gates and the hold switch are on the injected side
vinj GATE_PASS GATE_BUF dc 0 ac {1-inject_current}
iinj 0 GATE_PASS dc 0 ac {inject_current}
.param inject_current=0

* output capacitor and load
cout VOUT COUT 10n
resr COUT 0 10m
iload VOUT 0 {iload}

.control
set num_threads=1
op
let vout_dc = v(VOUT)
echo "vout_op_v = $&vout_dc"

* voltage injection
ac dec 20 10 100meg
let tv = -v(GATE_BUF)/v(GATE_PASS)

* current injection
alterparam inject_current=1
reset
ac dec 20 10 100meg
let ti = ac2.i(vinj)/(1 - ac2.i(vinj))

* loop gain from both runs
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata loopgain.txt tloop
.endc
.end
