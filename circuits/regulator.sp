* Kilvane regulator
.include $ROOT/circuits/regulator_core.sp

* the pass gate and the buffer's input are brought out of the core in two halves
* each, so the stability bench can open the loop at either; here each pair is one net
.subckt regulator VIN VOUT GND VREF IBIAS VDDL EN RUN PRE_MID PRE_HIGH MIL STROBE SS_BYP
+ T4 T3 T2 T1 T0 CMP
xcore VIN VOUT GND VREF IBIAS VDDL EN RUN PRE_MID PRE_HIGH MIL STROBE SS_BYP
+ T4 T3 T2 T1 T0 CMP GATE GATE OUT OUT regulator_core
.ends regulator
