* Kilvane loop compensation
.subckt compensation VIN GND OUT VOUT LAG VREF RUN_H RUNB_H MIL_H MILB_H

* lag branch, Rp about 200 kOhm and Cp 40 pF, zero near 20 kHz
* gm1 x Rp of about 10 sets the mid-band gain, and Cp to VIN makes OUT follow VIN
xlagn OUT RUN_H LAGR GND sg13_hv_nmos w=2u l=0.45u ng=1
xlagp OUT RUNB_H LAGR VIN sg13_hv_pmos w=2u l=0.4u ng=1
xrp LAGR LAG GND rhigh w=1u l=174u
xcp1 LAG VIN cap_cmim w=81.4u l=81.4u
xcp2 LAG VIN cap_cmim w=81.4u l=81.4u
xcp3 LAG VIN cap_cmim w=81.4u l=81.4u
xcp4 LAG VIN cap_cmim w=81.4u l=81.4u

* Miller branch, Rz about 150 kOhm and Cc 0.85 pF, acting near the 10 mA crossover
xrz OUT MZ GND rhigh w=1u l=101u
xcc MZ MV cap_cmim w=23.7u l=23.7u

* Miller VOUT end
* tied to VREF in calibration, so a moving VOUT puts no current into OUT during the search
xmiln MV MIL_H VOUT GND sg13_hv_nmos w=4u l=0.45u ng=1
xmilp MV MILB_H VOUT VIN sg13_hv_pmos w=4u l=0.4u ng=1
xrefn MV MILB_H VREF GND sg13_hv_nmos w=2u l=0.45u ng=1
xrefp MV MIL_H VREF VIN sg13_hv_pmos w=2u l=0.4u ng=1
.ends compensation
