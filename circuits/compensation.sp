* Kilvane loop compensation
.subckt compensation VIN GND OUT VOUT LAG VREF RUN_H RUNB_H MIL_H MILB_H

* lag branch, Rp about 270 kOhm and Cp 40 pF, zero near 15 kHz
* gm1 x Rp of about 13 sets the mid-band gain, and Cp to VIN makes OUT follow VIN
xlagn OUT RUN_H LAGR GND sg13_hv_nmos w=2u l=0.45u ng=1
xlagp OUT RUNB_H LAGR VIN sg13_hv_pmos w=2u l=0.4u ng=1
xrp LAGR LAG GND rhigh w=1u l=192u
xcp1 LAG VIN cap_cmim w=81.4u l=81.4u
xcp2 LAG VIN cap_cmim w=81.4u l=81.4u
xcp3 LAG VIN cap_cmim w=81.4u l=81.4u
xcp4 LAG VIN cap_cmim w=81.4u l=81.4u

* Miller branch, Rz about 150 kOhm and Cc 0.86 pF, acting near the 10 mA crossover
* Half of Cc returns to VOUT, whose direct path into OUT adds phase at the 10 mA crossover.
* The other half returns to VIN, so that OUT, and through the follower the pass gate, keep
* following supply ripple at 100 kHz when the pass device is near triode at 2.9 V and 105 C.
xrz OUT MZ GND rhigh w=1u l=101u
xcc_vout MZ MV cap_cmim w=16.8u l=16.8u
xcc_vin MZ MW cap_cmim w=16.8u l=16.8u

* Miller return ends
* both tied to VREF in calibration, so a moving VOUT or VIN puts no current into OUT during the search
xmiln MV MIL_H VOUT GND sg13_hv_nmos w=4u l=0.45u ng=1
xmilp MV MILB_H VOUT VIN sg13_hv_pmos w=4u l=0.4u ng=1
xrefn MV MILB_H VREF GND sg13_hv_nmos w=2u l=0.45u ng=1
xrefp MV MIL_H VREF VIN sg13_hv_pmos w=2u l=0.4u ng=1
xsupn MW MIL_H VIN GND sg13_hv_nmos w=4u l=0.45u ng=1
xsupp MW MILB_H VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
xrefwn MW MILB_H VREF GND sg13_hv_nmos w=2u l=0.45u ng=1
xrefwp MW MIL_H VREF VIN sg13_hv_pmos w=2u l=0.4u ng=1
.ends compensation
