* Kilvane pass-gate buffer
.subckt buffer VIN GND OUT GATE SENSE RUN_H VBP

* source follower
* body tied to GATE to remove body effect, so OUT reaches 0.9 V at ss_cold and 10 mA
* 20 um keeps its gate at about 30 fF of OUT's 0.15 pF budget
xfollow DRAIN OUT GATE GATE sg13_hv_pmos w=20u l=0.4u ng=4

* drain switch, open in calibration so the follower cannot fight the hold switch
xdrain DRAIN RUN_H GND GND sg13_hv_nmos w=10u l=0.45u ng=2

* fixed load, 20 uA from VIN (ten bias units)
xfixed GATE VBP VIN VIN sg13_hv_pmos w=40u l=2u ng=4

* load share from the sense copy
* SENSE carries 1/100 of the pass current; mirrored 1:1 twice into GATE,
* it keeps the follower's gm, and the gate pole, in step with the load
xsdiode SENSE SENSE GND GND sg13_hv_nmos w=10u l=1u ng=2
xsmirror SMIR SENSE GND GND sg13_hv_nmos w=10u l=1u ng=2
xspdiode SMIR SMIR VIN VIN sg13_hv_pmos w=20u l=1u ng=2
xspmirror GATE SMIR VIN VIN sg13_hv_pmos w=20u l=1u ng=2
.ends buffer
