* three fingers of one device, one swapped, a dummy and a second size
.subckt fingers VIN GATE VOUT SENSE
X0 VIN GATE VOUT VIN sg13_hv_pmos ad=1p pd=10u as=2p ps=20u w=10u l=0.5u pre_layout=0
X1 VOUT GATE VIN VIN sg13_hv_pmos ad=4p pd=40u as=8p ps=80u w=10u l=0.5u pre_layout=0
X2 VIN GATE VOUT VIN sg13_hv_pmos ad=1p pd=10u as=2p ps=20u w=10u l=0.5u pre_layout=0
X3 VIN VIN VIN VIN sg13_hv_pmos ad=1p pd=10u as=1p ps=10u w=10u l=0.5u pre_layout=0
X4 SENSE GATE VIN VIN sg13_hv_pmos ad=1p pd=10u as=1p
+ ps=10u w=10u l=0.4u pre_layout=0
Cw0 GATE VIN 1e-13
.ends fingers
