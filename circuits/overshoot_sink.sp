* Kilvane overshoot sink
.subckt overshoot_sink VIN GND VOUT FB VREF_SINK PULL RUN_H RUNB_H VBN VBP

* detector tail, one 2 uA bias unit, on while RUN is high
xtail TAIL VBP TAILS VIN sg13_hv_pmos w=4u l=2u ng=1
xtail_run TAILS RUNB_H VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1

* input pair
* Six units on FB against five on VREF set the trip about 11 mV above VREF at tt (9 mV at
* ss_cold, 13 mV at ff_hot), 22 mV at VOUT, clear of the worst regulated error plus three
* sigma of the detector's own offset.
xfb1 DIODE FB TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xfb2 DIODE FB TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xfb3 DIODE FB TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xfb4 DIODE FB TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xfb5 DIODE FB TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xfb6 DIODE FB TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xref1 DETECT VREF_SINK TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xref2 DETECT VREF_SINK TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xref3 DETECT VREF_SINK TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xref4 DETECT VREF_SINK TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
xref5 DETECT VREF_SINK TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1

* mirror load
* 8 um long, because at 2 um its mismatch alone put 4 mV sigma on the trip
xdiode DIODE DIODE GND GND sg13_hv_nmos w=2u l=8u ng=1
xmirror DETECT DIODE GND GND sg13_hv_nmos w=2u l=8u ng=1

* hold DETECT low while RUN is low
xreset DETECT RUNB_H GND GND sg13_hv_nmos w=1u l=0.45u ng=1

* first inverter, strong pull-down for a low threshold
xinv1_n DRIVE_L DETECT GND GND sg13_hv_nmos w=2u l=0.45u ng=1
xinv1_p DRIVE_L DETECT VIN VIN sg13_hv_pmos w=0.5u l=1u ng=1

* gate driver
xinv2_n SINK_GATE DRIVE_L GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xinv2_p SINK_GATE DRIVE_L VIN VIN sg13_hv_pmos w=4u l=0.4u ng=2

* sink, three 10 um fingers
* Its gate swings to VIN, where it carries 12.6 mA at ss_cold and 18.4 mA at ff_hot, so
* the supply alone bounds its current.
xsink VOUT SINK_GATE GND GND sg13_hv_nmos w=30u l=0.45u ng=3

* lag boost, four bias units into LAG while the sink conducts
* The sink holds VOUT near its trip, where the error amplifier alone would take tens of
* microseconds to charge Cp and turn the pass device down. The switch sits on the source
* side, because on the drain side its opening stopped ngspice with a time step too small.
xboost_on BOOST DRIVE_L VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xboost PULL VBP BOOST VIN sg13_hv_pmos w=16u l=2u ng=4
.ends overshoot_sink
