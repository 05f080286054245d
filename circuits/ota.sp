* Kilvane error amplifier
.subckt ota VIN GND INP INN OUT FOLD_A FOLD_B VBN VBP

* tail, three VBP units for gm1 near 50 uS
xtail TAIL VBP VIN VIN sg13_hv_pmos w=12u l=2u ng=3

* input pair
* 40/2 a side for 0.7 mV sigma, in four 10/2 units a side so the layout can cross-couple them
xinp1 FOLD_A INP TAIL TAIL sg13_hv_pmos w=10u l=2u ng=2
xinp2 FOLD_A INP TAIL TAIL sg13_hv_pmos w=10u l=2u ng=2
xinp3 FOLD_A INP TAIL TAIL sg13_hv_pmos w=10u l=2u ng=2
xinp4 FOLD_A INP TAIL TAIL sg13_hv_pmos w=10u l=2u ng=2
xinn1 FOLD_B INN TAIL TAIL sg13_hv_pmos w=10u l=2u ng=2
xinn2 FOLD_B INN TAIL TAIL sg13_hv_pmos w=10u l=2u ng=2
xinn3 FOLD_B INN TAIL TAIL sg13_hv_pmos w=10u l=2u ng=2
xinn4 FOLD_B INN TAIL TAIL sg13_hv_pmos w=10u l=2u ng=2

* folding sinks, four times the sink reference
* Long and wide, so their Vt mismatch reaches the input at about half its size
* while Vdsat stays near 0.25 V.
xsinka FOLD_A SINK GND GND sg13_hv_nmos w=16u l=8u ng=4
xsinkb FOLD_B SINK GND GND sg13_hv_nmos w=16u l=8u ng=4

* NMOS cascodes
xcasna MIRROR CASN FOLD_A GND sg13_hv_nmos w=8u l=2u ng=2
xcasnb OUT CASN FOLD_B GND sg13_hv_nmos w=8u l=2u ng=2

* PMOS cascode mirror load
* long L keeps the load's share of the offset near 0.1 mV
xloada LOADA MIRROR VIN VIN sg13_hv_pmos w=16u l=8u ng=4
xloadb LOADB MIRROR VIN VIN sg13_hv_pmos w=16u l=8u ng=4
xcaspa MIRROR CASP LOADA VIN sg13_hv_pmos w=8u l=2u ng=2
xcaspb OUT CASP LOADB VIN sg13_hv_pmos w=8u l=2u ng=2

* sink reference, one sink finger
xsinkfeed SINK VBP VIN VIN sg13_hv_pmos w=2.5u l=2u ng=1
xsinkdiode SINK SINK GND GND sg13_hv_nmos w=4u l=8u ng=1

* NMOS cascode bias, 1.0 uA from half a PMOS unit
* A cascode replica over a long device in triode holds the folding nodes near 0.4 V.
* The triode drop rises when hot, as the sinks' Vdsat does. The 16 um triode length is
* two 8 um devices in series, inside the hv models' valid range.
xcasnfeed CASN VBP VIN VIN sg13_hv_pmos w=2u l=2u ng=1
xcasnreplica CASN CASN CASNLOW GND sg13_hv_nmos w=4u l=2u ng=1
xcasnlow1 CASNLOW CASN CASNMID GND sg13_hv_nmos w=1.25u l=8u ng=1
xcasnlow2 CASNMID CASN GND GND sg13_hv_nmos w=1.25u l=8u ng=1

* PMOS cascode bias, as the NMOS one
xcaspfeed CASP VBN GND GND sg13_hv_nmos w=1u l=2u ng=1
xcaspreplica CASP CASP CASPHIGH VIN sg13_hv_pmos w=4u l=2u ng=1
xcasphigh CASPHIGH CASP VIN VIN sg13_hv_pmos w=2u l=8u ng=1
.ends ota
