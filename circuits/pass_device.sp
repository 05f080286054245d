* Kilvane pass device
.subckt pass_device VIN GATE VOUT SENSE HOLD_L

* pass PMOS, 4 mm / 0.5 um in 400 fingers of 10 um
* sized for 10 mA at 0.3 V drop with a 1.0 V gate drive at ss_cold
xpass VOUT GATE VIN VIN sg13_hv_pmos w=4000u l=0.5u ng=400

* sense copy, 1:100, four fingers of the same 10 um
xsense SENSE GATE VIN VIN sg13_hv_pmos w=40u l=0.5u ng=4

* gate hold
* on while HOLD_L is low; pulls 10 pF of gate to VIN within a few ns
xhold GATE HOLD_L VIN VIN sg13_hv_pmos w=20u l=0.4u ng=2
.ends pass_device
