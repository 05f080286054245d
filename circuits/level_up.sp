* Kilvane level shifter, 1.2 V to VIN
.subckt level_up VIN VDDL GND IN OUT OUTB

* input inverter on VDDL, inv_1 sizes for one hv gate
xinv_n INB IN GND GND sg13_lv_nmos w=0.74u l=0.13u ng=1
xinv_p INB IN VDDL VDDL sg13_lv_pmos w=1.12u l=0.13u ng=1

* pull-downs
* wide because their gates see only VDDL, about 0.4 V above threshold at ss_cold
xdown_a NA IN GND GND sg13_hv_nmos w=4u l=0.45u ng=2
xdown_b NB INB GND GND sg13_hv_nmos w=4u l=0.45u ng=2

* cross-coupled loads
* narrow and long so that a pull-down at 1.08 V wins against the full VIN
xload_a NA NB VIN VIN sg13_hv_pmos w=0.5u l=1u ng=1
xload_b NB NA VIN VIN sg13_hv_pmos w=0.5u l=1u ng=1

* output drivers for about 50 fF of TG gates
* Their gates and the load pair's take the full VIN swing, 3.6 V at ff_hot, above the
* 3.3 V hv rating, until the drivers move to the gate rails.
xout_n OUT NA GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xout_p OUT NA VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xoutb_n OUTB NB GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xoutb_p OUTB NB VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
.ends level_up
