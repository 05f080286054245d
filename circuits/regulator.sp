* Kilvane regulator
.include $ROOT/circuits/regulator_core.sp

* the pass gate, the buffer's input, the sink's input and its pull, and the limit's drive
* are brought out of the core in two halves each, so that a bench can open a loop there;
* here each pair is one net, the sink's reference is VREF and the restart is on
.subckt regulator VIN VOUT GND VREF IBIAS VDDL EN RUN PRE_MID PRE_HIGH MIL STROBE SS_BYP
+ T4 T3 T2 T1 T0 CMP LIMIT
xcore VIN VOUT GND VREF IBIAS VDDL EN RUN PRE_MID PRE_HIGH MIL STROBE SS_BYP
+ T4 T3 T2 T1 T0 CMP GATE GATE OUT OUT FB VREF FB OUT LIMIT_DRIVE LIMIT_DRIVE LIMIT VIN regulator_core
.ends regulator
