* Kilvane overshoot sink
.subckt overshoot_sink VIN GND VOUT FB VREF_SINK PULL RUN_H RUNB_H VBN VBP

* detector tail, one 2 uA bias unit, on while RUN is high
xtail TAIL VBP TAILS VIN sg13_hv_pmos w=4u l=2u ng=1
xtail_run TAILS RUNB_H VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1

* input pair
* Eight units on FB against five and a half on VREF_SINK put the edge of the load's dead
* zone about 20 mV above regulation at VOUT, so that the sink is off while regulating.
xfb1 NODE_B FB TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xfb2 NODE_B FB TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xfb3 NODE_B FB TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xfb4 NODE_B FB TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xfb5 NODE_B FB TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xfb6 NODE_B FB TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xfb7 NODE_B FB TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xfb8 NODE_B FB TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xref1 NODE_A VREF_SINK TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xref2 NODE_A VREF_SINK TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xref3 NODE_A VREF_SINK TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xref4 NODE_A VREF_SINK TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xref5 NODE_A VREF_SINK TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xref6 NODE_A VREF_SINK TAIL TAIL sg13_hv_pmos w=2u l=2u ng=1

* diode loads with cross-coupled pairs at 0.7 of their size
* The cross pairs raise the gain about threefold and leave a dead zone below it, in which
* node A carries no current. Kept below 1, so that the load never latches.
xdiode_a NODE_A NODE_A GND GND sg13_hv_nmos w=10u l=1u ng=1
xdiode_b NODE_B NODE_B GND GND sg13_hv_nmos w=10u l=1u ng=1
xcross_a NODE_A NODE_B GND GND sg13_hv_nmos w=7u l=1u ng=1
xcross_b NODE_B NODE_A GND GND sg13_hv_nmos w=7u l=1u ng=1

* second stage, 1.4 times node A's current copied into a PMOS diode
* The cascode, its gate on VREF_SINK, keeps the copy's drain-source voltage near 0.6 V,
* because the diode leaves DRIVE within 0.4 V of a 3.6 V supply at rest.
xcopy COPY NODE_A GND GND sg13_hv_nmos w=14u l=1u ng=1
xcopy_cascode DRIVE VREF_SINK COPY GND sg13_hv_nmos w=10u l=0.45u ng=1
xdrive DRIVE DRIVE VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1

* sink gate, forty times the copy into 21 kOhm
* The resistor sets the gate's pole near 25 MHz and makes the gate voltage follow the
* copy's current, so the sink's own threshold region costs no gain.
* The cascode, its gate on VREF_SINK, takes the supply off the mirror while the gate
* sits at ground, and still lets the gate rise to about 1.8 V.
xgate GATE_SOURCE DRIVE VIN VIN sg13_hv_pmos w=40u l=0.4u ng=10
xgate_cascode SINK_GATE VREF_SINK GATE_SOURCE VIN sg13_hv_pmos w=40u l=0.4u ng=10
xgate_load SINK_GATE GND GND rppd w=1u l=80u
xgate_off SINK_GATE RUNB_H GND GND sg13_hv_nmos w=1u l=0.45u ng=1

* sink, fifteen 10 um fingers
xsink VOUT SINK_GATE GND GND sg13_hv_nmos w=150u l=0.45u ng=15

* pull on the error amplifier's output, a copy of the sink's own current
* A replica at 1/150 of the sink feeds a PMOS mirror, so the pull flows only once the
* sink conducts and rests at picoamperes with it. The stop device, its gate on VIN, ends
* the pull where OUT reaches VIN less an NMOS threshold with body effect, near OUT's
* light-load level, so that neither OUT nor the lag node winds up. It is kept at the
* minimum width, because its channel and drain hang on OUT, which has no capacitance to spare.
xreplica PULL_DIODE SINK_GATE GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xpull_diode PULL_DIODE PULL_DIODE VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
xpull PULL_SOURCE PULL_DIODE VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xpull_stop PULL_SOURCE VIN PULL GND sg13_hv_nmos w=1u l=0.45u ng=1
.ends overshoot_sink
