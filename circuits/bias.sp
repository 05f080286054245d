* Kilvane bias
.subckt bias VIN GND IBIAS EN_H ENB_H VBN VBP

* enable switch in the reference leg
xsw IBIAS EN_H VBN GND sg13_hv_nmos w=2u l=0.5u ng=1

* reference diode, 2 uA
* unit NMOS for every mirror: w=2u l=2u per 2 uA
xref VBN VBN GND GND sg13_hv_nmos w=2u l=2u ng=1

* PMOS reference, 2 uA
* unit PMOS for every mirror: w=4u l=2u per 2 uA
xmn_p VBP VBN GND GND sg13_hv_nmos w=2u l=2u ng=1
xdp VBP VBP VIN VIN sg13_hv_pmos w=4u l=2u ng=1

* off state
* VBN to GND and VBP to VIN, so every mirror is off while EN is low
xoffn VBN ENB_H GND GND sg13_hv_nmos w=1u l=0.5u ng=1
xoffp VBP EN_H VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1

* sink the bias pin while EN is low
* The source outside then keeps its compliance, with the pin within tens of
* millivolts of ground instead of charging to its own supply.
xsink IBIAS ENB_H GND GND sg13_hv_nmos w=1u l=1u ng=1
.ends bias
