* Kilvane regulator core
.subckt regulator_core VIN VOUT GND VREF IBIAS VDDL EN RUN PRE_MID PRE_HIGH MIL STROBE SS_BYP
+ T4 T3 T2 T1 T0 CMP GATE_BUF GATE_PASS OUT OUT_FOLLOW FB VREF_SINK FB_SINK PULL
+ LIMIT_DRIVE LIMIT_PULL LIMIT RESTART_ON

* control level shifters
xlsen VIN VDDL GND EN EN_H ENB_H level_up
xlsrun VIN VDDL GND RUN RUN_H RUNB_H level_up
xlsmid VIN VDDL GND PRE_MID PRE_MID_H PRE_MIDB_H level_up
xlshigh VIN VDDL GND PRE_HIGH PRE_HIGH_H PRE_HIGHB_H level_up
xlsmil VIN VDDL GND MIL MIL_H MILB_H level_up
xlsstb VIN VDDL GND STROBE STROBE_H STROBEB_H level_up
xlsbyp VIN VDDL GND SS_BYP SS_BYP_H SS_BYPB_H level_up
xlst4 VIN VDDL GND T4 T4_H TB4_H level_up
xlst3 VIN VDDL GND T3 T3_H TB3_H level_up
xlst2 VIN VDDL GND T2 T2_H TB2_H level_up
xlst1 VIN VDDL GND T1 T1_H TB1_H level_up
xlst0 VIN VDDL GND T0 T0_H TB0_H level_up

* bias
xbias VIN GND IBIAS EN_H ENB_H VBN VBP bias

* error amplifier and trim
xota VIN GND INP INN OUT FOLD_A FOLD_B VBN VBP ota
xtrim VIN GND FOLD_A FOLD_B T4_H T3_H T2_H T1_H T0_H TB4_H TB3_H TB2_H TB1_H TB0_H RUN_H RUNB_H VBN VBP trim_dac

* calibration switches and soft start
xcal VIN GND VREF FB INP INN OUT CMP_IN LAG VBN VBP RUN_H RUNB_H PRE_MID_H PRE_MIDB_H
+ PRE_HIGH_H PRE_HIGHB_H SS_BYP_H SS_BYPB_H HOLD_H HOLDB_H OPEN_H OPENB_H cal_switches

* comparator and its decision
xcmp VIN GND CMP_IN VREF STROBE_H Q QB comparator
xlsq VIN VDDL GND Q CMP level_down

* loop compensation
xcomp VIN GND OUT VOUT LAG VREF RUN_H RUNB_H MIL_H MILB_H compensation

* power stage
xbuf VIN GND OUT_FOLLOW GATE_BUF SENSE RUN_H VBN VBP buffer
xpass VIN GATE_PASS VOUT SENSE RUN_H pass_device
xdiv VOUT FB GND divider

* overshoot sink
xsink VIN GND VOUT FB_SINK VREF_SINK PULL RUN_H RUNB_H VBN VBP overshoot_sink

* current limit and its flag
* The pull acts on the pass device's side of the gate, so that a break of the main loop
* at the gate leaves the limit's loop closed.
xlimit VIN GND GATE_PASS SENSE LIMIT_DRIVE LIMIT_PULL LIMIT_H RUN_H RUNB_H VBN VBP current_limit
xlslim VIN VDDL GND REPORT_H LIMIT level_down

* restart without the clock
* A flag held for about 5 us holds the pass device off and the soft start discharged, and
* once it falls, releases them on a timer, so that a short with CLK stopped ends in a
* soft start. RESTART_ON low leaves the limit alone, for the limit bench.
xrestart VIN GND LIMIT_H RESTART_ON RUN_H RUNB_H VBN VBP HOLD_H HOLDB_H OPEN_H OPENB_H REPORT_H restart

* wire loads between blocks, estimated at 0.15 fF/um of Metal2 with fringe
* GATE: 500 um across the pass array; OUT: 80 um from the drawn OTA to the buffer and
* compensation; FB: 150 um; VOUT: 600 um of wide bus
cwgate GATE_PASS GND 75f
cwout OUT GND 12f
cwfb FB GND 22f
cwvout VOUT GND 200f
.ends regulator_core
