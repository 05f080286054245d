* Kilvane pass device
.subckt pass_device VIN GATE VOUT SENSE HOLD_L

* pass PMOS, 5 mm / 0.5 um in 500 fingers of 10 um
* 10 mA at 0.3 V drop at ss_cold; the width above the 4 mm that headroom needs keeps its
* overdrive low enough to stay near saturation with 0.4 V across it at 2.9 V and 105 C
xpass VOUT GATE VIN VIN sg13_hv_pmos w=5000u l=0.5u ng=500

* sense copy, 1:100, five fingers of the same 10 um
xsense SENSE GATE VIN VIN sg13_hv_pmos w=50u l=0.5u ng=5

* gate hold
* on while HOLD_L is low; pulls 12 pF of gate to VIN within a few ns
xhold GATE HOLD_L VIN VIN sg13_hv_pmos w=20u l=0.4u ng=2
.ends pass_device
