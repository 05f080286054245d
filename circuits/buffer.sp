* Kilvane pass-gate buffer
.subckt buffer VIN GND OUT GATE SENSE RUN_H VBN VBP

* source follower
* body tied to GATE to remove body effect, so OUT reaches 0.9 V at ss_cold and 10 mA
* 20 um keeps its gate at about 30 fF of OUT's 0.15 pF budget
xfollow DRAIN OUT GATE GATE sg13_hv_pmos w=20u l=0.4u ng=4

* drain switch, open in calibration so the follower cannot fight the hold switch
xdrain DRAIN RUN_H RETURN GND sg13_hv_nmos w=10u l=0.45u ng=2

* drain return diode
* takes about 0.5 V off the follower's drain-source voltage, which would else be close to
* the full VIN, and gives the wind-up clamp a copy of the follower's current
xreturn RETURN RETURN GND GND sg13_hv_nmos w=20u l=1u ng=4

* fixed load, 20 uA from VIN (ten bias units)
xfixed GATE VBP VIN VIN sg13_hv_pmos w=40u l=2u ng=4

* load share from the sense copy
* SENSE carries 1/100 of the pass current; mirrored 1:1 twice into GATE,
* it keeps the follower's gm, and the gate pole, in step with the load
xsdiode SENSE SENSE GND GND sg13_hv_nmos w=10u l=1u ng=2
xsmirror SMIR SENSE GND GND sg13_hv_nmos w=10u l=1u ng=2
xspdiode SMIR SMIR VIN VIN sg13_hv_pmos w=20u l=1u ng=2
xspmirror GATE SMIR VIN VIN sg13_hv_pmos w=20u l=1u ng=2

* wind-up detector, a twentieth of the follower's current against 0.5 uA
* The follower's current falls below 10 uA only once GATE is within about 50 mV of VIN,
* when the pass device is off and OUT would wind up towards VIN.
* The cascode, its gate on VBN, keeps the source's drain-source voltage and WINDUP's
* swing below 2 V.
xdetect WINDUP RETURN GND GND sg13_hv_nmos w=1u l=1u ng=1
xthreshold THRESHOLD VBP VIN VIN sg13_hv_pmos w=1u l=2u ng=1
xthreshold_cascode WINDUP VBN THRESHOLD VIN sg13_hv_pmos w=1u l=1u ng=1

* wind-up clamp, on only while RUN is high
* It holds OUT where the follower still carries 10 uA, and draws picoamperes while regulating.
xclamp OUT WINDUP CLAMP GND sg13_hv_nmos w=1u l=2u ng=1
xclamp_run CLAMP RUN_H GND GND sg13_hv_nmos w=1u l=0.45u ng=1
.ends buffer
