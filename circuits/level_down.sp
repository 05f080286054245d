* Kilvane level shifter, VIN to 1.2 V
.subckt level_down VIN VDDL GND IN OUT

* hv inverter on VDDL
* The gates take the full VIN swing, so the PMOS is off with its gate above VDDL. It is wide
* because it turns on with only VDDL of Vsg, about 1 V at ss_cold. The NMOS gate sees 3.6 V
* at ff_hot, above the 3.3 V hv rating, and is small because it has all of that drive.
* VIN itself feeds nothing here.
xin_n MID IN GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xin_p MID IN VDDL VDDL sg13_hv_pmos w=4u l=0.4u ng=2

* restoring inverter, inv_1 sizes for one standard-cell input
xout_n OUT MID GND GND sg13_lv_nmos w=0.74u l=0.13u ng=1
xout_p OUT MID VDDL VDDL sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends level_down
